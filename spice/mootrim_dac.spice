* Wire load estimate: 20 fF on each output and 10 fF on the shared gate lines
* (capacitors named cw*).

* ONE OUTPUT
.subckt mootrim_dac_out out vref gfine dac0 dac1 dac2 dac3 dac4 dac5 vdd vss
xmb base vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=47 m=47 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 47 units, the 0.6 I_nom floor
xm0 d0 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, long for matching
xm1 d1 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bits built from the bit-0 unit, so every bit runs at its current density
xm2 d2 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 d3 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 d4 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 d5 vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=32 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf df gfine vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fine cell, one unit

* Every branch goes through a switch at the same current density, so the
* drain voltages of the current devices match.
xsb out vdd base vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ always on, matches the bit switches
xs0 out dac0 d0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 um per unit
xs1 out dac1 d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width
xs2 out dac2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 out dac3 d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 out dac4 d4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5 out dac5 d5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsf out vdd df vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, as xs0
cw out vss 20f
.ends mootrim_dac_out

.subckt mootrim_dac iref dac0 dac1 dac2 dac3 dac4 dac5 fine imain ilong ishort vdd vss

* REFERENCE
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=13 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 13 units at 20 uA, so a unit is 1.54 uA and I_nom 121 uA
cwr iref vss 10f

* OUTPUTS
xmain imain iref gfine dac0 dac1 dac2 dac3 dac4 dac5 vdd vss mootrim_dac_out
xlong ilong iref gfine dac0 dac1 dac2 dac3 dac4 dac5 vdd vss mootrim_dac_out
xshort ishort iref gfine dac0 dac1 dac2 dac3 dac4 dac5 vdd vss mootrim_dac_out

* FINE REFERENCE
* The fine gate charges from its own copy of the reference, so that the
* charging current never disturbs the gate line of the main outputs.
xfc1 fp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=13 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA copy
xfp1 fp fp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for a quiet mirror
xfp2 vfine fp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfd vfine vfine vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=13 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same units as xref
cwf vfine vss 10f

* FINE RAMP
xfi fineb fine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfj fineb fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru vfine fine gfine vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resistor, sets tau with xcf; shorter than xrd because its source sits near 0.7 V
xrd gfine fineb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same for the fall
xcf vdd gfine vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverted PMOS capacitor, about 0.14 pF
cwg gfine vss 10f
.ends mootrim_dac
