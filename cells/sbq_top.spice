* ==========================================================================
* sbq_top.spice                  self-calibrating universal biquad, whole IP
* ==========================================================================
* Keep xana first: the cal bench's second deck relies on the analog devices
* drawing their mismatch before any logic-side device.

.subckt sbq_top IN OUT IREF CLK RST_N EN MODE0 MODE1 MODE2 DONE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD VSS

* analog core
xana   IN OUT IREF CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF EN_B1A EN_B2B EN_B3A CMP_EN DEC VDD VSS sbq_analog

* calibration logic
xdig   CLK RST_N EN MODE0 MODE1 MODE2 DEC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF EN_B1A EN_B2B EN_B3A
+      CMP_EN DONE VDD VSS sbq_digital

.ends sbq_top
