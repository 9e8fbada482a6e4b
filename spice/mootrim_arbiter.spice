* StrongARM latch, outputs precharged high while clk is low
.subckt mootrim_arbiter_latch clk inp inn outp outn vdd vss
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ fast turn-on after the clock edge
xmin1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ input pair
xmin2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ same as the other input
xmn1 outn outp x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ regeneration, half the input pair
xmn2 outp outn x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ regeneration, half the input pair
xmp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ equal to n, the pull-up only restores
xmp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ equal to n, the pull-up only restores

* PRECHARGE
xmr1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ resets the output within the low phase
xmr2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ resets the output within the low phase
xmr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, internal node only
xmr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, internal node only
.ends mootrim_arbiter_latch

* Set-reset latch on the active-low latch outputs
.subckt mootrim_arbiter_sr setb resetb q qb vdd vss
xmna1 q setb na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ stacked, twice minimum
xmna2 na qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ stacked, twice minimum
xmpa1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ matches the stacked pull-down
xmpa2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ matches the stacked pull-down
xmnb1 qb resetb nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ stacked, twice minimum
xmnb2 nb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ stacked, twice minimum
xmpb1 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches the stacked pull-down
xmpb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ matches the stacked pull-down
.ends mootrim_arbiter_sr

* Input stage of one side, with a fast clock branch and a slow data ramp
* The data path has nine times its first gate area at the same W/L, because
* at the first size its mismatch gave most of the offset (up to 14 ps at ss).
.subckt mootrim_arbiter_input a clk ramp vdd vss
xmn1 ab a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.45 ad=0.7308 as=0.7308 pd=5.62 ps=5.62      $ loads the replica buffer with about 30 fF
xmp1 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.45 ad=1.462 as=1.462 pd=10.66 ps=10.66          $ twice n for equal edges
xmnc clk ab vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ sharp edge at the latch tail
xmpc clk ab vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58             $ twice n for equal edges
xmnd ramp ab vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.45 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ weak, so the ramp spans the latch's sampling window
xmpd ramp ab vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.45 ad=0.7308 as=0.7308 pd=5.62 ps=5.62       $ twice n for equal edges
.ends mootrim_arbiter_input

.subckt mootrim_arbiter long short late vdd vss

* INPUTS
xin_long long long_clk long_ramp vdd vss mootrim_arbiter_input
xin_short short short_clk short_ramp vdd vss mootrim_arbiter_input

* DECISION
* The latch compares the two ramps while short's clock fires. The ramps are identical copies of the
* input edges, so the decision flips near zero skew wherever the sampling instant falls on the ramp.
xsense short_clk long_ramp short_ramp outp outn vdd vss mootrim_arbiter_latch
xhold outp outn late_i late_ib vdd vss mootrim_arbiter_sr

* MIRROR
* Clocked by long with its inputs swapped, it gives both inputs the same load.
xmirror long_clk short_ramp long_ramp mirrorp mirrorn vdd vss mootrim_arbiter_latch
xmirror_hold mirrorp mirrorn mirror_q mirror_qb vdd vss mootrim_arbiter_sr

* OUTPUT
xmno1 late_n late_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch node load
xmpo1 late_n late_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xmno2 late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the logic input and its wire
xmpo2 late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges
xmnob late_nb late_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ balances the latch outputs
xmpob late_nb late_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xmnmq mirror_n mirror_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same loads in the mirror
xmpmq mirror_n mirror_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xmnmb mirror_nb mirror_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the output inverter
xmpmb mirror_nb mirror_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges

* WIRE LOADS
* Estimated at 2 fF on each clock and ramp net and 1 fF on each latch output.
cwlong_clk long_clk vss 2f
cwshort_clk short_clk vss 2f
cwlong_ramp long_ramp vss 2f
cwshort_ramp short_ramp vss 2f
cwoutp outp vss 1f
cwoutn outn vss 1f
cwmirrorp mirrorp vss 1f
cwmirrorn mirrorn vss 1f

.ends mootrim_arbiter
