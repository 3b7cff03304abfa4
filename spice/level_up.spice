.subckt level_up VBAT_CTL VSS IN IN_B OUT
* The inputs swing to VLOGIC only (1.62 V at ss), so the thick NMOS pull-downs
* are made wide and the cross-coupled PMOS long to let them win.
XMN1 SET_B IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 V overdrive at ss, 3x the PMOS strength
XMN2 SET IN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMN1
XMP1 SET_B SET VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loses to XMN1 by 3x at ss, fast enough to pull up
XMP2 SET SET_B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMP1

* POWER-UP STATE
* With VLOGIC absent both inputs are low and the latch holds whatever the ramp
* left. SET_B is tied up and SET down by capacitance, so SET_B starts high and OUT low.
XCB SET_B VBAT_CTL sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 $ 12 fF, 4x the node capacitance
XCS SET VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 $ 12 fF, 4x the node capacitance

* OUTPUT BUFFER
XMN3 OUT SET_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF load in 0.2 ns, inverter table
XMP3 OUT SET_B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise matched to fall
Cw_out OUT VSS 5f $ wire estimate
.ends level_up
