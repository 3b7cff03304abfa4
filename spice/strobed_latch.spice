.subckt strobed_latch VBAT_CTL VSS VC VBAT STROBE DECISION READY
* StrongARM with NMOS inputs, whose common mode sits at VBAT, close to its own supply

* CLOCK BUFFER
XMNC1 STROBE_B STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4 reset gates
XMPC1 STROBE_B STROBE VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise matched to fall
XMNC2 CLK STROBE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail and reset gates, 60 fF
XMPC2 CLK STROBE_B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rise matched to fall

* INPUT PAIR AND TAIL
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1 mA peak, decision in 2 ns
XMIP DP VC TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um2 for 2.5 mV Vth sigma
XMIN DN VBAT TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of XMIP

* REGENERATION
XMNP OUTN OUTP DP VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration gm, 4 um2
XMNN OUTP OUTN DN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMNP
XMPP OUTN OUTP VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the winning side
XMPN OUTP OUTN VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMPP

* RESET
XMR1 OUTN CLK VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets 20 fF in 1 ns
XMR2 OUTP CLK VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMR1
XMR3 DP CLK VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the input nodes' memory
XMR4 DN CLK VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMR3

* OUTPUT STAGE
* OUTN falls when VC is above VBAT. A NAND set-reset latch holds DECISION
* through the reset phase.
XMNS1 SR1 OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
XMNS2 DECISION DECISION_B SR1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
XMPS1 DECISION OUTN VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
XMPS2 DECISION DECISION_B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
XMNR1 SR2 OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
XMNR2 DECISION_B DECISION SR2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
XMPR1 DECISION_B OUTP VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
XMPR2 DECISION_B DECISION VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, minimum
* READY rises only once DECISION agrees with the side that fell, so the
* controller never registers the previous decision on READY's edge.
XMNA1 AGREE_P OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, minimum
XMNA2 AGREE_P DECISION_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, minimum
XMPA1 NA1 OUTN VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pair
XMPA2 AGREE_P DECISION_B NA1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pair
XMNB1 AGREE_N OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, minimum
XMNB2 AGREE_N DECISION VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, minimum
XMPB1 NB1 OUTP VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pair
XMPB2 AGREE_N DECISION NB1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pair
XMNG1 READY_B AGREE_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, minimum
XMNG2 READY_B AGREE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, minimum
XMPG1 NG1 AGREE_P VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pair
XMPG2 READY_B AGREE_N NG1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pair
XMNO READY READY_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level shifter, 20 fF
XMPO READY READY_B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter, 20 fF
Cw_decision DECISION VSS 5f $ wire estimate
Cw_ready READY VSS 5f $ wire estimate
.ends strobed_latch
