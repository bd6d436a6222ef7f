* mibd_ota, extracted by Magic
.subckt mibd_ota VDD VSS
.ends
* cmfb
.subckt cmfb VDD VSS
.ends
