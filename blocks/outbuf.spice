.subckt outbuf rp rn nbias clk_out vdd vss

* RECEIVER PAIR
* W*L = 0.3 um2: ~2 fF on rp/rn each
XM1 d1 rp tl vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers 160 uA fully at 0.45 V differential
XM2 d2 rn tl vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM1
XMt tl nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ 16 x 10 uA = 160 uA tail (16 unit copies: note 011); 2x min L
XR1 vdd d1 vss sky130_fd_pr__res_high_po_0p69 L=5.2    $ ~3.0 kOhm: 0.48 V swing at 160 uA, tau ~ 120 ps
XR2 vdd d2 vss sky130_fd_pr__res_high_po_0p69 L=5.2    $ matched to XR1

* AC COUPLING
* 30 fF against ~6 fF of gate and OTA drain: 0.8 of the swing
XC1 d1 g1 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7       $ 2 fF/um2 x 3.85^2 = 30 fF
XC2 d2 g2 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7       $ matched to XC1
XRb1 vm g1 vss sky130_fd_pr__res_high_po_0p35 L=50     $ ~50 kOhm: tau ~2 ns; sets the duty loop's gain and 2nd pole (note 052)
XRb2 vm g2 vss sky130_fd_pr__res_high_po_0p35 L=50     $ matched to XRb1

* STANDBY DETECTOR
* sn low while nbias carries 10 uA, high in standby
XMdn sn nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors 10 uA, overpowers the ~2 uA pull-up
XMdp sn vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ~2 uA weak pull-up (draws ~2 uA awake, nothing in standby)
XMsi snb sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ snb = not sn (for the y clamp)
XMsp snb sn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2:1 p/n for a mid trip point

* TRIP-POINT REPLICA
* shorted copy of the first inverter: vm
XHr hr sn vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header, as the inverters' (tracks their drop)
XMrp vm vm hr vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XI1p
XMrn vm vm vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XI1n

* FIRST INVERTERS
* x from d1, y from d2; input +-0.2 V about the trip point
XHx hx sn vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header: ~0.7 kOhm, off in standby
XI1p x g1 hx vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 p/n for equal drive at the trip point
XI1n x g1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: ~4 fF of gate against the 30 fF coupling cap
XHy hy sn vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XHx
XJ1p y g2 hy vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XI1p
XJ1n y g2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XI1n
* standby clamps, each with the other side's as dummy
XKxn x sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks x low in standby
XKxp x vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy: matches XKyp's drain on y
XKyp y snb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks y high in standby
XKyn y vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy: matches XKxn's drain on x

* SECOND INVERTERS AND LATCH
XI2p x2 x vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ FO ~2 from inv1
XI2n x2 x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2p y2 y vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XI2p
XJ2n y2 y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLxp x2 y2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak latch: ~0.4 of inv2's drive
XLxn x2 y2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLyp y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched
XLyn y2 x2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DRIVER CHAIN
* FO ~3 a stage into 100 fF
XI3p x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ FO ~2
XI3n x3 x2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ3p y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy load on y2, matched to XI3p (output open)
XJ3n y3 y2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4p x4 x3 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ FO 3
XI4n x4 x3 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XI5p clk_out x4 vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=6 ad=6.09 as=6.09 pd=42.6 ps=42.6 $ FO 3; 100 fF edges ~ 40 ps
XI5n clk_out x4 vss vss sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=3 ad=3.48 as=3.48 pd=24.6 ps=24.6

* DUTY LOOP
* avg(clk_out) against vdd/2 trims g1's DC bias: 18 mV per 1 % of duty
* loop gain ~7 at tt, ~20 at fs_cold (0.25 V ring swing); tau ~ 30 ns (notes 051, 052)
XRf clk_out sa vss sky130_fd_pr__res_high_po_0p35 L=110 $ ~110 kOhm with Cf: tau ~ 230 ns, 400 MHz ripple ~ 5 mV
XCf vss sa vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ MOS cap ~ 2.1 pF (gate at ~0.9 V, inverted)
XSd1 dt sn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider switch, ~1.5 kOhm against 400 kOhm
XRd1 dt vref vss sky130_fd_pr__res_high_po_0p35 L=200     $ ~200 kOhm: vdd/2 at ~4.5 uA
XRd2 vref db vss sky130_fd_pr__res_high_po_0p35 L=200     $ matched to XRd1
XSd2 db snb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider switch, ~1.5 kOhm, balances XSd1
XCr vss vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~130 fF: holds vref against gate kick
XOa oa sa ot vss sky130_fd_pr__nfet_01v8 W=12 L=1.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ W*L = 18 um2: pair offset ~3 mV = 0.17 % (1 sigma)
XOb g1 vref ot vss sky130_fd_pr__nfet_01v8 W=12 L=1.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ matched to XOa; drain = OTA output into g1
XOt ot nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA tail (1 x nbias); off in standby
XOp oa oa vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode on the clk_out side (duty high -> g1 up)
XOq g1 oa vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output; W*L = 8 um2 against mirror offset
* g2 dummies of the OTA's drains
XDn g2 vss vss vss sky130_fd_pr__nfet_01v8 W=12 L=1.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ matches XOb's drain
XDp g2 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XOq's drain
.ends outbuf
