.subckt level_down VLOGIC VSS IN OUT
* Thick-oxide gates take the VBAT_CTL swing on IN. The first PMOS sees only VLOGIC
* of drive (1.62 V at ss, 0 C, |Vth| near 1.1 V), so it is made wide.
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at up to 4.1 V, strong
XMP1 MID IN VLOGIC VLOGIC sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 V overdrive at ss, inverter_ss table
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives bridge and pin, 50 fF in 0.3 ns
XMP2 OUT MID VLOGIC VLOGIC sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise matched to fall at VLOGIC
Cw_out OUT VSS 5f $ wire estimate
.ends level_down
