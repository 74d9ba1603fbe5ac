* kw_tap_iso: end cap and tap. No devices: it ties the ring (NWell) to VDD and the global
* substrate to VSS. Ports in the LEF's order.
.subckt kw_tap_iso VDD VSS
.ends kw_tap_iso
