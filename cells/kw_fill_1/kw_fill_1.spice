* kw_fill_1: fill, one site, no devices. Ports in the LEF's order.
* It ties its NWell band to VDD; its p-well band joins its neighbours' and has no tie.
.subckt kw_fill_1 VDD VSS
.ends kw_fill_1
