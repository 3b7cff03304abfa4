.subckt energize_comparator VBAT_CTL VSS VC CODE4 CODE3 CODE2 CODE1 CODE0 EN NFAST PFAST TRIP
* PFAST is left unconnected. The tail is the only mirror taken from the bias.

* ENABLE
XEN_N ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small gates
XEN_P ENB EN VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a mid-rail threshold

* CODE COMPLEMENTS
XC0_N CODE0_B CODE0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XC0_P CODE0_B CODE0 VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum
XC1_N CODE1_B CODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XC1_P CODE1_B CODE1 VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum
XC2_N CODE2_B CODE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XC2_P CODE2_B CODE2 VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum
XC3_N CODE3_B CODE3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XC3_P CODE3_B CODE3 VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum
XC4_N CODE4_B CODE4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XC4_P CODE4_B CODE4 VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum

* STRING
* The switch sits at the bottom and the idle string is held at VBAT_CTL, so the
* tap falls from above at wake and TRIP stays low while it settles. XSTRING_HOLD
* drives the bottom while idle, because a res_xhigh_po string left to float once
* fell into the model's false solution (segments at -180 V) when the switch
* closed. The units are the fixed-width 1.41 um device that Magic extracts.
XSTRING_EN STRING_BOTTOM EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.4 kohm at ss, under 1 mV of tap error
XSTRING_HOLD STRING_BOTTOM EN VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, carries no current
XR_DUMMY_LOW VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ layout dummy
* 38.75 units below tap 0
XR1 STRING_BOTTOM LOW0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: one unit
XR2 STRING_BOTTOM LOWQ_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: in parallel with three
XR3 LOWQ_1 LOWQ_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: in parallel with three
XR4 LOWQ_2 LOW0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: in parallel with three
XR5 LOW0 LOW1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR6 LOW1 LOW2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR7 LOW2 LOW3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR8 LOW3 LOW4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR9 LOW4 LOW5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR10 LOW5 LOW6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR11 LOW6 LOW7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR12 LOW7 LOW8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR13 LOW8 LOW9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR14 LOW9 LOW10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR15 LOW10 LOW11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR16 LOW11 LOW12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR17 LOW12 LOW13 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR18 LOW13 LOW14 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR19 LOW14 LOW15 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR20 LOW15 LOW16 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR21 LOW16 LOW17 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR22 LOW17 LOW18 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR23 LOW18 LOW19 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR24 LOW19 LOW20 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR25 LOW20 LOW21 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR26 LOW21 LOW22 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR27 LOW22 LOW23 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR28 LOW23 LOW24 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR29 LOW24 LOW25 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR30 LOW25 LOW26 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR31 LOW26 LOW27 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR32 LOW27 LOW28 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR33 LOW28 LOW29 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR34 LOW29 LOW30 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR35 LOW30 LOW31 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR36 LOW31 LOW32 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR37 LOW32 LOW33 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR38 LOW33 LOW34 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR39 LOW34 LOW35 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR40 LOW35 LOW36 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR41 LOW36 LOW37 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR42 LOW37 S0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
* one unit a code step
XR43 S0 S1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR44 S1 S2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR45 S2 S3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR46 S3 S4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR47 S4 S5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR48 S5 S6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR49 S6 S7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR50 S7 S8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR51 S8 S9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR52 S9 S10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR53 S10 S11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR54 S11 S12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR55 S12 S13 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR56 S13 S14 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR57 S14 S15 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR58 S15 S16 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR59 S16 S17 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR60 S17 S18 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR61 S18 S19 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR62 S19 S20 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR63 S20 S21 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR64 S21 S22 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR65 S22 S23 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR66 S23 S24 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR67 S24 S25 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR68 S25 S26 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR69 S26 S27 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR70 S27 S28 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR71 S28 S29 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR72 S29 S30 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR73 S30 S31 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
* 7.75 units above tap 31
XR74 S31 HIGH1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR75 HIGH1 HIGH2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR76 HIGH2 HIGH3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR77 HIGH3 HIGH4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR78 HIGH4 HIGH5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR79 HIGH5 HIGH6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR80 HIGH6 HIGH7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ unit, 4.9 kohm at tt
XR81 HIGH7 VBAT_CTL VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: one unit
XR82 HIGH7 HIGHQ_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: in parallel with three
XR83 HIGHQ_1 HIGHQ_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: in parallel with three
XR84 HIGHQ_2 VBAT_CTL VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ three quarters of a unit: in parallel with three
XR_DUMMY_HIGH VBAT_CTL VBAT_CTL VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.28 $ layout dummy

* TAP TREE
* CODE0
XT0_0 T0_0 CODE0 S0 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_1 T0_0 CODE0_B S1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_2 T0_1 CODE0 S2 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_3 T0_1 CODE0_B S3 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_4 T0_2 CODE0 S4 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_5 T0_2 CODE0_B S5 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_6 T0_3 CODE0 S6 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_7 T0_3 CODE0_B S7 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_8 T0_4 CODE0 S8 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_9 T0_4 CODE0_B S9 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_10 T0_5 CODE0 S10 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_11 T0_5 CODE0_B S11 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_12 T0_6 CODE0 S12 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_13 T0_6 CODE0_B S13 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_14 T0_7 CODE0 S14 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_15 T0_7 CODE0_B S15 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_16 T0_8 CODE0 S16 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_17 T0_8 CODE0_B S17 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_18 T0_9 CODE0 S18 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_19 T0_9 CODE0_B S19 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_20 T0_10 CODE0 S20 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_21 T0_10 CODE0_B S21 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_22 T0_11 CODE0 S22 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_23 T0_11 CODE0_B S23 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_24 T0_12 CODE0 S24 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_25 T0_12 CODE0_B S25 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_26 T0_13 CODE0 S26 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_27 T0_13 CODE0_B S27 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_28 T0_14 CODE0 S28 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_29 T0_14 CODE0_B S29 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_30 T0_15 CODE0 S30 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT0_31 T0_15 CODE0_B S31 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
* CODE1
XT1_0 T1_0 CODE1 T0_0 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_1 T1_0 CODE1_B T0_1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_2 T1_1 CODE1 T0_2 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_3 T1_1 CODE1_B T0_3 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_4 T1_2 CODE1 T0_4 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_5 T1_2 CODE1_B T0_5 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_6 T1_3 CODE1 T0_6 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_7 T1_3 CODE1_B T0_7 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_8 T1_4 CODE1 T0_8 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_9 T1_4 CODE1_B T0_9 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_10 T1_5 CODE1 T0_10 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_11 T1_5 CODE1_B T0_11 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_12 T1_6 CODE1 T0_12 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_13 T1_6 CODE1_B T0_13 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_14 T1_7 CODE1 T0_14 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT1_15 T1_7 CODE1_B T0_15 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
* CODE2
XT2_0 T2_0 CODE2 T1_0 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT2_1 T2_0 CODE2_B T1_1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT2_2 T2_1 CODE2 T1_2 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT2_3 T2_1 CODE2_B T1_3 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT2_4 T2_2 CODE2 T1_4 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT2_5 T2_2 CODE2_B T1_5 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT2_6 T2_3 CODE2 T1_6 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT2_7 T2_3 CODE2_B T1_7 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
* CODE3
XT3_0 T3_0 CODE3 T2_0 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT3_1 T3_0 CODE3_B T2_1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT3_2 T3_1 CODE3 T2_2 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT3_3 T3_1 CODE3_B T2_3 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
* CODE4
XT4_0 TAP CODE4 T3_0 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
XT4_1 TAP CODE4_B T3_1 VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 kohm at 1.6 V and ss; wider switches load the string and slow the tap
* The VC step moves the tail and kicks the tap through the pair's gate
* capacitance. C swings the other way and returns most of that charge.
XC_NEUTRAL C TAP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, trimmed on the ss delay

* TAIL
XTAIL TAIL_MIRROR NFAST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=55 L=1 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ 11 uA at tt from the W=5 L=1 branch, 155 fF on NFAST; W=50 left under 0.5 ns of extracted delay margin at ss
XTAIL_EN TAIL EN TAIL_MIRROR VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drops a few mV at the tail current

* INPUT PAIR
XIN_TAP A TAP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 22 at 4 uA and ss; 3.7 mV sigma pair offset
XIN_VC B VC TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 22 at 4 uA and ss; 3.7 mV sigma pair offset

* LOADS
XLOAD_A A A VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vsg 1.2 V at ss keeps the pair saturated to 0.95 VBAT
XLOAD_B B B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vsg 1.2 V at ss keeps the pair saturated to 0.95 VBAT

* GAIN STAGE
XPULL_UP Y B VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the load, 15 uA into Y at ss
XCROSS C A VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the load, 15 uA into Y at ss
XSINK_C C C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for a fast pull-down; its DIBL gives the systematic offset
XPULL_DOWN Y C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XSINK_C
XHOLD Y ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds Y low while disabled, minimum

* OUTPUT
XOUT1_N YB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, to keep Y light
XOUT1_P YB Y VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the nfet, so that Y trips near mid-rail and the falling edge is no longer the slow one
XOUT2_N TRIP YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 30 fF of TRIP load
XOUT2_P TRIP YB VBAT_CTL VBAT_CTL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 30 fF of TRIP load
.ends
