.subckt mootrim_rx in out vdd vss

* STAGE 1
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58          $ about 2 fF on the 50 ohm input
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98          $ 2.4 times n puts the trip point near vdd/2

* STAGE 2
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ taper of 2
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38          $ same ratio, so each pair of stages cancels its skew

* STAGE 3
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ taper of 2
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18        $ same ratio

* STAGE 4
xmn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ about 30 fF of clock net at 30 ps edges
xmp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78       $ same ratio

* WIRE LOADS
* Estimated at 1 fF per internal node and 5 fF on the output spine.
cwn1 n1 vss 1f
cwn2 n2 vss 1f
cwn3 n3 vss 1f
cwout out vss 5f

.ends mootrim_rx
