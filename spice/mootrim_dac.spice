* Wire load estimate: 20 fF on each output and 10 fF on the shared gate lines
* (capacitors named cw*).

* BIT DRIVER
.subckt mootrim_dac_driver in inb out vdd vss
xip inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up to 48 um of switch gate on each side
xin inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop out inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon out inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mootrim_dac_driver

* ONE OUTPUT
* The replica output is two of these. Every switched branch steers its
* current either to sum or to dump, so its units stay saturated at one drain
* voltage. Switching a unit off instead moved its channel charge onto vref and
* vcas, and a carry from code 31 to 32 was still 0.6 to 1.2 LSB off after 8 ns.
.subckt mootrim_dac_out out vref vsub vcas b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 n0 n1 n2 n3 n4 n5 g0 g1 g2 g3 vdd vss

* CURRENT DEVICES
xmb db vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=47 m=47 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 47 units and 2/8 make 0.6 I_nom
xmq dq vsub vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm0 d0 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=4 for matching
xm1 d1 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d2 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 d3 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 d4 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 d5 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=32 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf0 df0 vsub vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ units at 1/8 of the current
xf1 df1 vsub vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2 df2 vsub vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3 df3 vsub vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one LSB on the sub-step line, so it tracks fine0..2

* SWITCHES TO SUM
* Switches of the 1/8 units keep the density with length instead of width.
xsb sum vdd db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=47 m=47 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on
xsq sum vdd dq vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on
xs0 sum b0 d0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1 sum b1 d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 sum b2 d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3 sum b3 d3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4 sum b4 d4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5 sum b5 d5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=32 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf0 sum f0 df0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/8 of the unit switch's W/L
xsf1 sum f1 df1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf2 sum f2 df2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf3 sum f3 df3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCHES TO DUMP
xt0 dump n0 d0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1 dump n1 d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2 dump n2 d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3 dump n3 d3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4 dump n4 d4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt5 dump n5 d5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=32 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf0 dump g0 df0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf1 dump g1 df1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf2 dump g2 df2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf3 dump g3 df3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODES
* The dump cascode holds dump at the voltage of sum, so a unit's drain hardly
* moves when it is steered.
xc out vcas sum vss sky130_fd_pr__nfet_01v8 w=5 l=1 mult=45 m=45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=1 for output resistance, wide for a 0.5 V output
xcd vdd vcas dump vss sky130_fd_pr__nfet_01v8 w=5 l=1 mult=45 m=45 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends mootrim_dac_out

.subckt mootrim_dac iref dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 imain irep vdd vss
.param reference_units = 19

* REFERENCE
* Every current device is a 2 by 4 um unit or a parallel group of them, and
* I_nom is 78.75 units. With 20 uA into the reference, I_nom in uA is 1575
* over reference_units (22 gives 71.6 uA, 13 gives 121 uA, 10 gives 158 uA).
* Above about 160 uA the units' overdrive eats the output headroom, so the
* units must be widened as well.
* The reference is cascoded like the outputs, so its units see the outputs'
* drain voltage and the mirror ratio stays at the unit count over corners.
xref rd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult={reference_units} m={reference_units} ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs rs vdd rd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult={reference_units} m={reference_units} ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same density as the output switches
xrc iref vcas rs vss sky130_fd_pr__nfet_01v8 w=5 l=1 mult=12 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output cascode density at mid-code and 22 units
cwr iref vss 10f

* CASCODE BIAS
* A narrow diode sets sum near 0.35 V, above the units' saturation voltage
* and low enough for a 0.5 V output. It takes the reference's own 20 uA, so
* sum moves little with the reference count. This branch must not use vcas
* itself, or it could rest with no current.
xbn bp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult={reference_units} m={reference_units} ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, for headroom at ss
xcp vcas bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwc vcas vss 10f

* SUB-STEP REFERENCE
* One unit's current into a diode of 8 units makes the gate line on which a
* unit carries 1/8 of a unit. Both ends are cascoded like the outputs, so
* they sit at the outputs' drain voltage. Series stacks of units were tried
* first and came out 9 to 14% light.
xsn sn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xss ss vdd sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsc sp vcas ss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output cascode density
xsq sp sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp vsub sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=4 against the drain voltage difference
xtc vsub vcas ts vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xts ts vdd td vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd td vsub vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units
cws vsub vss 10f

* BIT DRIVERS
* Two inverters give each bit both polarities, one gate delay apart.
xd0 dac0 n0 b0 vdd vss mootrim_dac_driver
xd1 dac1 n1 b1 vdd vss mootrim_dac_driver
xd2 dac2 n2 b2 vdd vss mootrim_dac_driver
xd3 dac3 n3 b3 vdd vss mootrim_dac_driver
xd4 dac4 n4 b4 vdd vss mootrim_dac_driver
xd5 dac5 n5 b5 vdd vss mootrim_dac_driver
xe0 fine0 g0 f0 vdd vss mootrim_dac_driver
xe1 fine1 g1 f1 vdd vss mootrim_dac_driver
xe2 fine2 g2 f2 vdd vss mootrim_dac_driver
xe3 fine3 g3 f3 vdd vss mootrim_dac_driver

* OUTPUTS
xmain imain iref vsub vcas b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 n0 n1 n2 n3 n4 n5 g0 g1 g2 g3 vdd vss mootrim_dac_out
xrep_a irep iref vsub vcas b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 n0 n1 n2 n3 n4 n5 g0 g1 g2 g3 vdd vss mootrim_dac_out
xrep_b irep iref vsub vcas b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 n0 n1 n2 n3 n4 n5 g0 g1 g2 g3 vdd vss mootrim_dac_out
cwm imain vss 20f
cwp irep vss 20f
.ends mootrim_dac
