.subckt mootrim_driver in out vdd vss

* STAGE 1
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ light load on the line's output buffer
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38        $ 2.4 times n for equal rise and fall

* STAGE 2
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ edges near 30 ps into 13 fF at ss
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=15.02 ps=15.02      $ same ratio

* WIRE LOADS
* Estimated at 1 fF on the internal node.
cwmid mid vss 1f

.ends mootrim_driver
