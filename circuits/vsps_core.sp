* Vector-sum phase shifter core, the drawn part

* Four Gilbert cells, the DAC units with their steering pairs, the reference
* half-units that set the unit gate, and the test switches. The support
* circuits that feed it are in vsps_bias. The ground port is vss, not gnd,
* because ngspice takes gnd as node 0 in every subcircuit and a bench probes it.
.subckt vsps_core i_p i_n q_p q_n ps_p ps_n ipa ipb qpa qpb nva nvb
+ ib0 ibb0 ib1 ibb1 ib2 ibb2 ib3 ibb3 qb0 qbb0 qb1 qbb1 qb2 qbb2 qb3 qbb3
+ ngate nfb rsd rcd rti_h rtq_h test vdd vdd_dig vss

* I signal cell, Nx=1 holds 1.5 mA per side at full scale
XQIS1 ic1 i_p its vss npn13G2 Nx=1        ; 1.5 mA at full scale, one stripe
XQIS2 ic2 i_n its vss npn13G2 Nx=1
XQIS3 ps_p ipa ic1 vss npn13G2 Nx=1       ; quad at the bottom pair's density
XQIS4 ps_n ipb ic1 vss npn13G2 Nx=1
XQIS5 ps_p ipb ic2 vss npn13G2 Nx=1
XQIS6 ps_n ipa ic2 vss npn13G2 Nx=1

* I null cell, same devices, quad collectors to vdd
XQIN1 in1 i_p itn vss npn13G2 Nx=1        ; copy of XQIS1, so the load on i_p is fixed
XQIN2 in2 i_n itn vss npn13G2 Nx=1
XQIN3 vdd nva in1 vss npn13G2 Nx=1
XQIN4 vdd nvb in1 vss npn13G2 Nx=1
XQIN5 vdd nvb in2 vss npn13G2 Nx=1
XQIN6 vdd nva in2 vss npn13G2 Nx=1

* Q signal cell
XQQS1 qc1 q_p qts vss npn13G2 Nx=1
XQQS2 qc2 q_n qts vss npn13G2 Nx=1
XQQS3 ps_p qpa qc1 vss npn13G2 Nx=1
XQQS4 ps_n qpb qc1 vss npn13G2 Nx=1
XQQS5 ps_p qpb qc2 vss npn13G2 Nx=1
XQQS6 ps_n qpa qc2 vss npn13G2 Nx=1

* Q null cell
XQQN1 qn1 q_p qtn vss npn13G2 Nx=1
XQQN2 qn2 q_n qtn vss npn13G2 Nx=1
XQQN3 vdd nva qn1 vss npn13G2 Nx=1
XQQN4 vdd nvb qn1 vss npn13G2 Nx=1
XQQN5 vdd nvb qn2 vss npn13G2 Nx=1
XQQN6 vdd nva qn2 vss npn13G2 Nx=1

* I DAC units, 200 uA each, one instance per unit
XMIU0A id0 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u ; 200 uA in test mode, 180 to 193 uA in mission mode
XMIU1A id1 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU1B id1 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU2A id2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU2B id2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU2C id2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU2D id2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3A id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3B id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3C id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3D id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3E id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3F id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3G id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMIU3H id3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u

* Q DAC units, 200 uA each, one instance per unit
XMQU0A qd0 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU1A qd1 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU1B qd1 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU2A qd2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU2B qd2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU2C qd2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU2D qd2 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3A qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3B qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3C qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3D qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3E qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3F qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3G qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u
XMQU3H qd3 ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.2u pd=10.6u

* I steering pairs, 2 um fingers at 100 uA each
* At 100 uA/um the switches left the units in triode at slow_hot.
XMIS0 its ib0 id0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; two fingers per unit
XMIN0 itn ibb0 id0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMIS1 its ib1 id1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.7u pd=9.16u
XMIN1 itn ibb1 id1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.7u pd=9.16u
XMIS2 its ib2 id2 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.3u
XMIN2 itn ibb2 id2 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.3u
XMIS3 its ib3 id3 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.22p ad=4.64p ps=41.2u pd=36.6u
XMIN3 itn ibb3 id3 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.22p ad=4.64p ps=41.2u pd=36.6u

* Q steering pairs
XMQS0 qts qb0 qd0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMQN0 qtn qbb0 qd0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMQS1 qts qb1 qd1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.7u pd=9.16u
XMQN1 qtn qbb1 qd1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.7u pd=9.16u
XMQS2 qts qb2 qd2 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.3u
XMQN2 qtn qbb2 qd2 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.3u
XMQS3 qts qb3 qd3 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.22p ad=4.64p ps=41.2u pd=36.6u
XMQN3 qtn qbb3 qd3 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.22p ad=4.64p ps=41.2u pd=36.6u

* Reference half-units for the unit gate
* Half a unit under half a bit-0 switch gated at vdd_dig copies the
* test-mode path of every unit; the follower in vsps_bias closes the loop.
XMRS rsd vdd_dig rb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; half a bit-0 switch, one of its fingers
XMRU rb nfb vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u ; half a unit at 100 uA
XMRC rcd vdd_dig rc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as XMRS
XMRP rc ngate vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u ; as XMRU, 100 uA for the PMOS reference

* Test switches, signal tail to the pin
XMTI test rti_h its vss sg13_hv_nmos w=100u l=0.45u ng=10 as=17.4p ad=14.5p ps=123u pd=103u ; 3 mA with 0.15 V drop
XMTQ test rtq_h qts vss sg13_hv_nmos w=100u l=0.45u ng=10 as=17.4p ad=14.5p ps=123u pd=103u

.ends vsps_core
