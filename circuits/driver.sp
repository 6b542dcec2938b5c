* Output driver

.include coil.sp
.include balun.sp

.subckt driver in_p in_n out ib vdd gnd

* phase shifter load
XLin in_p in_n ct coil_ct l=220p k=0.5           ; centres the band at 42.5 GHz on the extracted core's output
XRct vdd ct gnd rsil w=10u l=5.9u                ; 5 ohm damps the input common mode, 10 um for 4 mA
XRin in_p in_n gnd rppd w=1u l=2u                ; 570 ohm sets the transimpedance and the band
XWip in_p gnd cparasitic c=10f                   ; wire estimate
XWin in_n gnd cparasitic c=10f                   ; wire estimate

* coupling to the bases
XCcp in_p bp cap_cmim w=15u l=15u                ; 340 fF, 11 ohm against the base's 57 ohm
XCcn in_n bn cap_cmim w=15u l=15u                ; as XCcp
XWbp bp gnd cparasitic c=5f                      ; wire estimate
XWbn bn gnd cparasitic c=5f                      ; wire estimate
XRbp vbr bp gnd rppd w=1u l=7.5u                 ; 2 k takes 3 % of the base current
XRbn vbr bn gnd rppd w=1u l=7.5u                 ; as XRbp

* cascode pair
* 8 mA a side keeps the rated output 2 dB under the 1 dB point at slow_hot,
* where 6 mA left under 1 dB; the gain it adds also eases the LCA's swing.
XQ1 c1 bp tail gnd npn13G2 Nx=8                  ; 8 mA at 1 mA per stripe
XQ2 c2 bn tail gnd npn13G2 Nx=8                  ; as XQ1
XQ3 p1 vcas c1 gnd npn13G2 Nx=8                  ; same density as the pair
XQ4 p2 vcas c2 gnd npn13G2 Nx=8                  ; as XQ3
XWc1 c1 gnd cparasitic c=3f                      ; short stacked wire
XWc2 c2 gnd cparasitic c=3f                      ; short stacked wire

* tail
* The tail capacitance shows the input coil's common mode a negative resistance
* at the bases. With the coil tap tied straight to vdd the pair oscillated near
* 80 GHz at fast_cold even with XCt, so XRct damps that mode and XCt adds margin.
XMt tail gt gnd gnd sg13_lv_nmos w=668u l=1u ng=167 as=127.5p ad=127.5p ps=735.8u pd=735.8u ; 167 reference units give 16 mA at vds = 0.45 V
XCt tail gnd cap_cmim w=50u l=50u                ; 3.75 pF rings 4x less than 0.6 pF after a kick
XWt tail gnd cparasitic c=10f                    ; wire estimate

* balun and output match
Xbal p1 p2 vdd out gnd balun lp=275p ls=85p k=0.75 ; about 1.8:1, so the collectors swing 0.25 V at -3 dBm
XCp p1 p2 cap_cmim w=3.8u l=3.8u                 ; primary tuning, 22 fF with the wider cascodes
XRp p1 p2 gnd rppd w=2u l=2u                     ; 280 ohm sets S22
XCs out gnd cap_cmim w=4.1u l=4.1u                ; secondary tuning, 25 fF, so the match holds with or without a 50 fF pad
XWp1 p1 gnd cparasitic c=10f                     ; wire estimate
XWp2 p2 gnd cparasitic c=10f                     ; wire estimate
XWo out gnd cparasitic c=10f                     ; wire estimate

* reference: two stacked diodes
XMh ib ib gr gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=8.7p ad=7.25p ps=49.7u pd=39.6u ; hv cascode gate, wide so ib stays near 1.4 V
XMr gr gr gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit of the tail at 25 uA/um
XRg gr gt gnd rppd w=1u l=7.5u                   ; 2 k with the tail gate filters the tail ripple

* sinks for the pmos references
XMp x gr gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 uA
XMc gp ib x gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=8.7p ad=7.25p ps=49.7u pd=39.6u ; as XMh, holds XMp at vds = vgs and under its rating at power-up
XMq y gr gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 uA
XMb pb ib y gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=8.7p ad=7.25p ps=49.7u pd=39.6u ; as XMc
XRb pe pb gnd rppd w=1u l=19u                    ; 5 k keeps XMb's drain near 1.3 V below the wide PMOS diode
XMd gp gp vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u ; 100 uA at vsg near 1.3 V
XMe pe pe vdd vdd sg13_hv_pmos w=200u l=1u ng=20 as=31.9p ad=29p ps=226.4u pd=205.8u ; 0.5 uA/um, so XMcs holds its current down to 0.2 V

* replica current
XMs vbr gp vdd vdd sg13_hv_pmos w=150u l=1u ng=15 as=23.2p ad=23.2p ps=164.6u pd=164.6u ; 0.75 mA, with the stack's 0.25 mA in Re

* cascode base, two VBEs over the replica emitter
* The base sits on a stack over the replica's emitter, not a drop from vdd,
* because near quasi-saturation the pair's phase follows its Vcb. Rt lifts the
* stack most at the fast corners, where the cascode takes the extra supply.
XMcs vcas pe vdd vdd sg13_hv_pmos w=500u l=1u ng=50 as=75.4p ad=72.5p ps=535.1u pd=514.5u ; 250 uA into the stack
XRt vdd vcas gnd rppd w=1u l=8u                  ; 2.2 k, 0.15 to 0.25 mA more at the fast corners
XRcs vcas cs1 gnd rppd w=4u l=1u                 ; 80 ohm
XQc1 cs1 cs1 cs2 gnd npn13G2 Nx=1                ; diode, one VBE
XQc2 cs2 cs2 er gnd npn13G2 Nx=1                 ; diode, one VBE
XCcas vcas gnd cap_cmim w=30u l=30u              ; 1.35 pF, rf ground for the cascode bases

* base replica at the pair's current per stripe
XQr vbr vbq er gnd npn13G2 Nx=1                  ; one stripe of the pair
XRq vbr vbq gnd rppd w=1u l=61.5u                ; 8x Rbp, so its base drop equals the pair's
XRe er gnd gnd rppd w=2u l=3.3u                  ; 450 ohm at 1 mA puts the tail at 0.45 V
XCr vbr gnd cap_cmim w=20u l=20u                 ; 600 fF, rf ground for the base feeds

* supply decoupling
XCd vdd gnd cap_cmim w=40u l=40u                 ; 2.4 pF
.ends driver
