.subckt zero_current_comparator VBAT_CTL VSS SW EN NFAST PFAST ZERO
* Common-gate stage with its source on SW. The reference device XMREF and the
* sense device XMSW carry the same PFAST current, and XMSW is made narrower so
* that the stage trips with SW a few mV below VSS, where the inductor current
* still has the comparator's own delay and the power stage's 2.3 ns to run
* down. It errs early, because a late trip reverses the inductor current and
* sends SW into SP's drain diode.

* ENABLE
XMNE EN_B EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMPE EN_B EN VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMPS1 PS1 EN_B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series switch, 30 mV at 20 uA
XMPS2 PS2 EN_B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series switch, 30 mV at 20 uA

* CURRENT SOURCES
XMPB1 GATE PFAST PS1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 15 uA from the W=5 L=1 unit, 15 fF of PFAST load
XMPB2 SENSE PFAST PS2 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of XMPB1

* COMMON-GATE PAIR
XMREF GATE GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 10 at 15 uA, 25 fF so it settles in the blanking time, nfet_tt table, L=1 for gain
XMSW SENSE GATE SW VSS sky130_fd_pr__nfet_g5v0d10v5 W=5.8 L=1 ad=1.68 as=1.68 pd=12.18 ps=12.18 $ 0.72x XMREF, trips 13 mV below VSS at tt and 7 mV at ff
XMDIS GATE EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pair off when disabled
XMDIS2 SENSE EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defined low when disabled

* GAIN STAGES
XMN1 S1 SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter, trip near 1.5 V
XMP1 S1 SENSE VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverter, trip near 1.5 V
XMN2 ZERO S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF in 0.2 ns
XMP2 ZERO S1 VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 20 fF in 0.2 ns
Cw_zero ZERO VSS 5f $ wire estimate
.ends zero_current_comparator
