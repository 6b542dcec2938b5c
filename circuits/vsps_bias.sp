* Support circuits of the phase shifter core

* Switch drivers, level shifters, quad base levels and polarity pairs, the
* unit-gate follower, the PMOS reference, the vb replica and the power-up guard.
* Schematic only; vsps_core holds what sets the phase and matching.
.subckt vsps_bias i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0
+ i_neg q_neg route_i route_q
+ ib0 ibb0 ib1 ibb1 ib2 ibb2 ib3 ibb3 qb0 qbb0 qb1 qbb1 qb2 qbb2 qb3 qbb3
+ ipa ipb qpa qpb nva nvb ngate nfb rsd rcd rti_h rtq_h vb ib vdd vdd_dig gnd

* Switch drive on vdd_dig, true and complement from two inverters
XDI0 i_mag0 ibb0 ib0 vdd_dig gnd vsps_drive
XDI1 i_mag1 ibb1 ib1 vdd_dig gnd vsps_drive
XDI2 i_mag2 ibb2 ib2 vdd_dig gnd vsps_drive
XDI3 i_mag3 ibb3 ib3 vdd_dig gnd vsps_drive
XDQ0 q_mag0 qbb0 qb0 vdd_dig gnd vsps_drive
XDQ1 q_mag1 qbb1 qb1 vdd_dig gnd vsps_drive
XDQ2 q_mag2 qbb2 qb2 vdd_dig gnd vsps_drive
XDQ3 q_mag3 qbb3 qb3 vdd_dig gnd vsps_drive

* Unit-gate follower
* The core's reference half-unit sinks ib through rsd; the follower drives its
* gate, nfb, and the filtered copy, ngate, drives every unit.
XMRF vdd ib nfb gnd sg13_hv_nmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.2u pd=20.6u ; wide, to keep ib low
XRRF nfb gnd gnd rhigh w=1u l=21u          ; 29 k, 20 uA for the follower
XRNG nfb ngate gnd rppd w=1u l=10u         ; 2.6 k with XCNG filters the unit gates
XCNG ngate gnd cap_cmim w=20u l=20u        ; 600 fF

* PMOS reference for the replica and the hv sinks
* The core's second half-unit (rcd) sinks it, so its drain sits where the first's does.
XMPD pref pref vdd vdd sg13_hv_pmos w=30u l=1u ng=3 as=5.8p ad=2.9p ps=41.2u pd=20.6u ; 100 uA at 1.2 V
XMPH nhv pref vdd vdd sg13_hv_pmos w=30u l=1u ng=3 as=5.8p ad=2.9p ps=41.2u pd=20.6u ; 1:1
XMNH nhv nhv gnd gnd sg13_hv_nmos w=24u l=2u ng=4 as=5.22p ad=3.48p ps=37.7u pd=25.2u ; hv reference for the quad levels

* Power-up guard
* With vdd up and vdd_dig absent, the half-switches are off and ib and pref
* rise towards vdd. hv cascodes hold the half-switch drains below the lv
* rating, and nodig turns them off while vdd_dig is absent. The hold ndl,
* set at once by nodig or by a vdd step, pulls the follower's gate and the
* unit gate line to ground until 0.5 us after vdd_dig arrives, so the loop
* starts with its switches fully on and no unit surges.
XMGS ib ncas rsd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u ; cascode over the half-switch
XMGC pref ncas rcd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u ; as XMGS
XRCS vdd ncas gnd rhigh w=1u l=29u        ; 40 k, about 12 uA
XMCA ncas ncas vdd_dig gnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.35p ad=0.35p ps=2.98u pd=2.98u ; as XMGS's density, so rsd sits near vdd_dig, the test-mode tail level
XMDN nodig vdd_dig gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; on once vdd_dig passes its threshold
XRDN vdd nodig gnd rhigh w=1u l=29u        ; 40 k, so the hold sets while vdd ramps
XMDF nodig nodig ndl gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; sets the hold at once
XRDL ndl nodig gnd rhigh w=0.5u l=145u     ; 400 k with XCDL releases it about 0.5 us late
XCDL ndl vdd cap_cmim w=30u l=30u          ; 1.35 pF to vdd, so a vdd step sets the hold too
XMPI ib ndl gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; follower off
XMPC ncas nodig gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascodes off
XMPG ngate ndl gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit gates off

* Quad base levels, 1 kohm from vdd
* A standing 50 uA gives the on level at vdd - 0.05 V; another 400 uA
* steered in by the polarity pair gives the off level at vdd - 0.45 V.
* 1 k and 0.5 pF give a polarity change a tau of 0.4 to 0.65 ns.
XRPA vdd ipa gnd rppd w=2u l=7.5u          ; 1 k, on level keeps the bottom pair's Vbc low
XRPB vdd ipb gnd rppd w=2u l=7.5u
XRQA vdd qpa gnd rppd w=2u l=7.5u
XRQB vdd qpb gnd rppd w=2u l=7.5u
XRNA vdd nva gnd rppd w=2u l=7.5u
XRNB vdd nvb gnd rppd w=2u l=7.5u
XMSPA ipa nhv gnd gnd sg13_hv_nmos w=12u l=2u ng=2 as=3.48p ad=1.74p ps=25.2u pd=12.6u ; 50 uA
XMSPB ipb nhv gnd gnd sg13_hv_nmos w=12u l=2u ng=2 as=3.48p ad=1.74p ps=25.2u pd=12.6u
XMSQA qpa nhv gnd gnd sg13_hv_nmos w=12u l=2u ng=2 as=3.48p ad=1.74p ps=25.2u pd=12.6u
XMSQB qpb nhv gnd gnd sg13_hv_nmos w=12u l=2u ng=2 as=3.48p ad=1.74p ps=25.2u pd=12.6u
XMSNA nva nhv gnd gnd sg13_hv_nmos w=12u l=2u ng=2 as=3.48p ad=1.74p ps=25.2u pd=12.6u
XMSNB nvb nhv gnd gnd sg13_hv_nmos w=108u l=2u ng=18 as=17.4p ad=15.7p ps=126u pd=113u ; 450 uA, the null cell's fixed off level
XCPA ipa vdd cap_cmim w=18.2u l=18.2u      ; 0.5 pF, quad bases at RF ground
XCPB ipb vdd cap_cmim w=18.2u l=18.2u
XCQA qpa vdd cap_cmim w=18.2u l=18.2u
XCQB qpb vdd cap_cmim w=18.2u l=18.2u
XCNA nva vdd cap_cmim w=18.2u l=18.2u
XCNB nvb vdd cap_cmim w=18.2u l=18.2u

* Polarity pairs, 400 uA steered to the off side
XMPIA ipa ineg_h ipt gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u ; switches the whole 400 uA
XMPIB ipb ineg_hb ipt gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMPIT ipt nhv gnd gnd sg13_hv_nmos w=96u l=2u ng=16 as=15.7p ad=13.9p ps=113u pd=101u ; 400 uA, 0.4 V across 1 k
XMPQA qpa qneg_h qpt gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMPQB qpb qneg_hb qpt gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMPQT qpt nhv gnd gnd sg13_hv_nmos w=96u l=2u ng=16 as=15.7p ad=13.9p ps=113u pd=101u

* Level shifters to vdd, held at 0 by nodig while vdd_dig is absent
XLSI i_neg ineg_h ineg_hb vdd vdd_dig nodig gnd vsps_shift
XLSQ q_neg qneg_h qneg_hb vdd vdd_dig nodig gnd vsps_shift
XLRI route_i rti_h rti_hb vdd vdd_dig nodig gnd vsps_shift
XLRQ route_q rtq_h rtq_hb vdd vdd_dig nodig gnd vsps_shift

* Base level, 0.45 V plus VBE of a bottom device at full scale
XMPR vrep pref vdd vdd sg13_hv_pmos w=450u l=1u ng=46 as=68.1p ad=65.2p ps=483u pd=463u ; 15:1, 1.5 mA
XQR vrep vrep er gnd npn13G2 Nx=1          ; 1.5 mA, a bottom device at full scale
XRR er gnd gnd rppd w=4u l=4.35u           ; 300 ohm puts the tails near 0.45 V
XRVB vrep vb gnd rppd w=1u l=2u            ; 555 ohm isolates XCVB from the replica
XCVB vb gnd cap_cmim w=52u l=52u           ; 4 pF, vb is the QAF's RF ground

.ends vsps_bias


* Switch drive, on vdd_dig
.subckt vsps_drive in outb out vdd_dig gnd
XMN1 outb in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum, gates only
XMP1 outb in vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2:1 for equal edges
XMN2 out outb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP2 out outb vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends vsps_drive

* Level shifter, vdd_dig to vdd
* lv pull-downs under hv cascodes: a plain hv NMOS at a 0.95 V gate gives
* only 14 uA/um at ss and -20 C, too weak against the latch. Without the
* small hv pull-downs on in and inb and the non-inverting output buffers,
* the channel's operating point failed to converge at tt and fast_hot.
.subckt vsps_shift in out outb vdd vdd_dig rst gnd
XMNI inb in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPI inb in vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XML1 mx in gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 250 uA at a 0.95 V gate, ss and -20 C
XML2 my inb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN1 x vc mx gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; cascode, holds mx under 1.2 V
XMN2 y vc my gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMH1 x in gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; sets the state before vc is up
XMH2 y inb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMR y rst gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; out low, so no test switch is on before vdd_dig
XMP1 x y vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; latch
XMP2 y x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Cascode gate an hv and an lv diode up, so mx tracks an lv VGS
XRC vdd vc gnd rhigh w=0.5u l=100u         ; 280 k, about 4 uA
XMD1 vc vc vd1 gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMD2 vd1 vd1 gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCC vc gnd cap_cmim w=8u l=8u             ; 100 fF holds vc through an edge
* Outputs, y and x buffered twice on vdd
XMB1 xb x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMB2 xb x gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMB3 yb y vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMB4 yb y gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMO1 out yb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; drives a test switch's 100 um gate
XMO2 out yb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMO3 outb xb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMO4 outb xb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends vsps_shift
