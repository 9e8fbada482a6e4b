* Static master-slave flop, rising edge, q low while rn is low
.subckt mootrim_launch_flop d ck rn q vdd vss

* LOCAL CLOCKS
xmnc1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clock load
xmpc1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice n for equal edges
xmnc2 ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ four gates only
xmpc2 ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice n for equal edges

* RESET INVERSION
xmnr rst rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, reset is slow
xmpr rst rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ twice n for equal edges

* MASTER
xmnt1 d ckb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ open while ck is low
xmpt1 d ckd a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ passes a full high level
xmna1 ab a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair of the nand
xmna2 mid rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ stacked pair of the nand
xmpa1 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ matches the stacked pull-down
xmpa2 ab rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches the stacked pull-down
xmnf1 fa ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xmpf1 fa ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum keeper
xmnt2 fa ckd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper gate, closed while ck is low
xmpt2 fa ckb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper gate, minimum

* SLAVE
xmnt3 ab ckd s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ open while ck is high
xmpt3 ab ckb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ passes a full high level
xmno1 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ drives one buffer or two gates
xmno2 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ reset pull-down, minimum
xmpo1 pmid s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ stacked pair of the nor
xmpo2 q rst pmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ stacked pair of the nor
xmnf2 fs q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum keeper
xmpf2 fs q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum keeper
xmnt4 fs ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper gate, closed while ck is high
xmpt4 fs ckd s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper gate, minimum

.ends mootrim_launch_flop

* Two-input nor
.subckt mootrim_launch_nor a b y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, off the critical path
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, off the critical path
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ series pair, twice the inverter width
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94      $ series pair, twice the inverter width
.ends mootrim_launch_nor

* Inverter of minimum size
.subckt mootrim_launch_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, light loads
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ twice n for equal edges
.ends mootrim_launch_inv

* Output buffer for about 20 fF
.subckt mootrim_launch_buf a y vdd vss
xmn1 yb a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ fanout of two from the flop
xmp1 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ twice n for equal edges
xmn2 y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ edges near 40 ps into the replica input
xmp2 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ twice n for equal edges
.ends mootrim_launch_buf

.subckt mootrim_launch ck rst_n long short cal_clk vdd vss

* CLOCK TREE
xmnk1 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ one small load on the receiver
xmpk1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ twice n for equal edges
xmnk2 ckl ckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ nine flop clock inputs
xmpk2 ckl ckn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ twice n for equal edges

* RESET SYNCHRONISER
* Reset asserts at once through rn of both stages and releases on the second ck edge.
xsync1 vdd ckl rst_n sync1 vdd vss mootrim_launch_flop
xsync2 sync1 ckl rst_n sync2 vdd vss mootrim_launch_flop
xrbuf1 sync2 syncb vdd vss mootrim_launch_inv
xrbuf2 syncb rsync vdd vss mootrim_launch_inv

* JOHNSON COUNTER
* The last stage stores its complement, so reset leaves the counter in the state before t0.
xcount0 q3b ckl rsync q0 vdd vss mootrim_launch_flop
xcount1 q0 ckl rsync q1 vdd vss mootrim_launch_flop
xcount2 q1 ckl rsync q2 vdd vss mootrim_launch_flop
xinv2 q2 q2b vdd vss mootrim_launch_inv
xcount3 q2b ckl rsync q3b vdd vss mootrim_launch_flop
xinv3 q3b q3 vdd vss mootrim_launch_inv

* LAUNCH DECODE
xdecode_long q1 q2 dlong vdd vss mootrim_launch_nor
xdecode_short q1 q3 dshort vdd vss mootrim_launch_nor

* LAUNCH FLOPS
* Both flops and their buffers must stay identical and equally loaded, because their clock to output
* difference adds directly to the measured period.
xlaunch_long dlong ckl rsync qlong vdd vss mootrim_launch_flop
xlaunch_short dshort ckl rsync qshort vdd vss mootrim_launch_flop
xbuf_long qlong long vdd vss mootrim_launch_buf
xbuf_short qshort short vdd vss mootrim_launch_buf

* CALIBRATION CLOCK
xcal q2 ckl rsync qcal vdd vss mootrim_launch_flop
xbuf_cal qcal cal_clk vdd vss mootrim_launch_buf

* WIRE LOADS
* Estimated at 1 fF per local net and 5 fF on the clock spine.
cwckl ckl vss 5f
cwckn ckn vss 1f
cwq0 q0 vss 1f
cwq1 q1 vss 1f
cwq2 q2 vss 1f
cwq3 q3 vss 1f
cwq3b q3b vss 1f
cwdlong dlong vss 1f
cwdshort dshort vss 1f
cwqlong qlong vss 1f
cwqshort qshort vss 1f
cwrsync rsync vss 2f

.ends mootrim_launch
