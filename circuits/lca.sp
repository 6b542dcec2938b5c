* Loss-compensation amplifier

.include coil.sp

.subckt lca in_p in_n out_p out_n ib vdd gnd

* Reference sink, half a tail unit, under an hv diode
* The hv diode gates the cascodes over the PMOS reference sinks, which keep
* the lv sinks under their rating while vdd comes up ahead of the bias.
XMDH ib ib ibl gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=8.7p ad=7.25p ps=49.7u pd=39.6u ; wide, ib near 1.4 V
XMD ibl ibl gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u ; 100 uA at 20 uA/um

* Input coupling and 100 ohm differential termination
XCIP in_p bp cap_cmim w=26u l=26u                ; 1 pF, 4 ohm at 40 GHz
XCIN in_n bn cap_cmim w=26u l=26u                ; as XCIP
XRTP bp vbl gnd rppd w=8u l=1.3u                 ; 50 ohm to the base level
XRTN bn vbl gnd rppd w=8u l=1.3u                 ; as XRTP

* Input pair, 3 mA a side at 1.5 mA per stripe
XQ1 c1 bp tail gnd npn13G2 Nx=2                  ; 1.5 mA per stripe
XQ2 c2 bn tail gnd npn13G2 Nx=2                  ; as XQ1
XCWT tail gnd cparasitic c=10f                   ; wire estimate

* Tail, 60 units of the reference
XMT tail nb gnd gnd sg13_lv_nmos w=300u l=1u ng=30 as=46.4p ad=43.5p ps=329u pd=309u ; 6 mA, 60x XMD
XRNB ibl nb gnd rppd w=1u l=10u                   ; 2.6 k with XCNB filters the tail gate
XCNB nb gnd cap_cmim w=10u l=10u                 ; 150 fF

* Cascode, base two VBEs over the replica emitter
* The base sits on a stack over the replica's emitter, not a drop from vdd,
* because near quasi-saturation the pair's phase follows its Vcb.
XQ3 out_p vcas c1 gnd npn13G2 Nx=2               ; 1.5 mA per stripe
XQ4 out_n vcas c2 gnd npn13G2 Nx=2               ; as XQ3
XMNE nec ibl gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u ; 100 uA
XMNEC pf ib nec gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=8.7p ad=7.25p ps=49.7u pd=39.6u ; as XMDH
XRNE pe pf gnd rppd w=1u l=20u                   ; 5 k keeps XMNE below 1.4 V
XMPE pe pe vdd vdd sg13_hv_pmos w=200u l=1u ng=20 as=31.9p ad=29p ps=226.4u pd=205.8u ; 0.5 uA/um, so XMPC holds its current down to 0.2 V
XMPC vcas pe vdd vdd sg13_hv_pmos w=400u l=1u ng=40 as=60.9p ad=58p ps=432.2u pd=411.6u ; 200 uA into the stack
XRCS vcas cs1 gnd rppd w=2u l=4u                 ; 550 ohm lifts the base so the pair's Vbc stays under 0.12 V
XQC1 cs1 cs1 cs2 gnd npn13G2 Nx=1                ; diode, one VBE
XQC2 cs2 cs2 er gnd npn13G2 Nx=1                 ; diode, one VBE
XCCAS vcas gnd cap_cmim w=30u l=30u              ; 1.35 pF, rf ground for the cascode bases

* Coil loads, tuned with the QAF input at 42.5 GHz
XLP vdd out_p coil l=300p
XLN vdd out_n coil l=300p
XCWP out_p gnd cparasitic c=8f                   ; wire estimate
XCWN out_n gnd cparasitic c=8f                   ; wire estimate

* Input base level, 0.45 V plus VBE at the pair's density
XMPR vrep prg vdd vdd sg13_hv_pmos w=420u l=1u ng=42 as=63.8p ad=60.9p ps=452.8u pd=432.2u ; 1.3 mA, with the stack's 0.2 mA in XRR; 42:3 against a 100 uA sink
XMPD prg prg vdd vdd sg13_hv_pmos w=30u l=1u ng=3 as=5.8p ad=2.9p ps=41.2u pd=20.6u ; 100 uA
XMNP npc ibl gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u ; 100 uA
XMNPC pn ib npc gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=8.7p ad=7.25p ps=49.7u pd=39.6u ; as XMDH
XRNP prg pn gnd rppd w=1u l=13.3u                 ; 3.5 k holds XMNPC's drain near 1.2 V
XQR vrep vrep er gnd npn13G2 Nx=1                ; one stripe of the pair
XRR er gnd gnd rppd w=4u l=4.35u                 ; 300 ohm at 1.5 mA puts the tail at 0.45 V
XRBL vrep vbl gnd rppd w=1u l=2u                 ; 600 ohm isolates the replica
XCBL vbl gnd cap_cmim w=40u l=40u                ; 2.4 pF

.ends lca
