* kw_tap_iso: end cap and tap, no devices. Ports in the LEF's order.
* It ties the ring (NWell and nBuLay) to VDD and its own isolated p-well to VPW.
.subckt kw_tap_iso VDD VSS VPW
.ends kw_tap_iso
