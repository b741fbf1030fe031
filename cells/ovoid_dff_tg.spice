* ovoid_dff_tg : transmission-gate master-slave D flip-flop, rising edge, hand-written schematic
*
* The master is transparent while CLK is low, the slave while CLK is high.
* Footers are the nfets whose source is VGND: XCN1, XCN2, XI1N, XI2N, XI3N, XI4N.
* The pfet wells are on VPB, apart from the supply VPWR.

.subckt ovoid_dff_tg CLK D Q VPWR VGND VPB

* ---------------------------------------------------------------- clock inverters
XCP1 CLKB CLK  VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XCN1 CLKB CLK  VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XCP2 CLKP CLKB VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XCN2 CLKP CLKB VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

* ---------------------------------------------------------------- input gate, on while CLK is low
XT1N D CLKB M1 VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XT1P D CLKP M1 VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* ---------------------------------------------------------------- master latch
XI1P M2 M1 VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI1N M2 M1 VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XI2P M3 M2 VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI2N M3 M2 VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XT2N M3 CLKP M1 VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XT2P M3 CLKB M1 VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* ---------------------------------------------------------------- master to slave, on while CLK is high
XT3N M2 CLKP S1 VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XT3P M2 CLKB S1 VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* ---------------------------------------------------------------- slave latch, Q is its inverted node
XI3P Q  S1 VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI3N Q  S1 VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XI4P S3 Q  VPWR VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI4N S3 Q  VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XT4N S3 CLKB S1 VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XT4P S3 CLKP S1 VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

.ends ovoid_dff_tg
