* Wire load estimate: 5 fF on every stage node, 10 fF on each gate line and
* 20 fF on each gated bit line (capacitors named cw*).

* UNIT GROUP
* The A and B units of one bit in one stage share a switch whose width grows
* with the units it serves, so R_on C_u stays the same. Every unit is still
* its own MIM instance.
.subckt mootrim_line_unit1 node bit bitr vss
xca0 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb0 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsa bota bit vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ R_on C_u 2.8 ps at ss
xsb botb bitr vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ same as unit A
.ends mootrim_line_unit1

.subckt mootrim_line_unit2 node bit bitr vss
xca0 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xca1 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb0 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb1 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsa bota bit vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ two units
xsb botb bitr vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ same as unit A
.ends mootrim_line_unit2

.subckt mootrim_line_unit4 node bit bitr vss
xca0 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xca1 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xca2 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xca3 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb0 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb1 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb2 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb3 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsa bota bit vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ four units
xsb botb bitr vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ same as unit A
.ends mootrim_line_unit4

* STAGE
.subckt mootrim_line_stage in out pg ng b6 b6r b5 b5r b4 b4r bl blr vdd vss
xps ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ l=0.3 against DIBL, V_DS,sat 0.15 V at 0.48 mA, ss
xpi out in ps vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt against the ss cold dead band, its shortest length
xni out in ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt against the ss cold dead band
xns ns ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l=0.3 against DIBL, V_DS,sat 0.15 V at 0.55 mA, ss
cw out vss 5f

xu6 out b6 b6r vss mootrim_line_unit4
xu5 out b5 b5r vss mootrim_line_unit2
xu4 out b4 b4r vss mootrim_line_unit1
xul out bl blr vss mootrim_line_unit1
.ends mootrim_line_stage

* RANGE GATE
.subckt mootrim_line_and a b y vdd vss
xpa nb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna nb a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo y nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives up to 64 switch gates
xno y nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw y vss 20f
.ends mootrim_line_and

.subckt mootrim_line in out code0 code1 code2 code3 code4 code5 code6 extra range track ibias vdd vddb vss

* BIAS
xpd ibias ibias vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1:4 to the starving devices

xtp ibias track pg vddb sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bypass, low R for the replica tau
xtn ibias trackb pg vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfr1 ibias vddb pf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, about 0.5 Mohm
xfr2 pf1 vddb pf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=20 fails the ss model check
xfr3 pf2 vddb pf vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* While track is low the filter node is held on the diode too. Charged only
* through the resistor, it lagged the search by microseconds, and the main
* line took a bias several codes old when track rose. The starving gates
* alone make the filter capacitance, about 6 pF.
xfp ibias track pf vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small: only the filter node's own capacitance
xfn ibias trackb pf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp pf trackb pg vddb sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filtered node onto the gates
xhn pf track pg vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwp pg vss 10f

xpc nd pg vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ full diode current, for a faster NMOS gate line
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:4 to the starving devices
cwn nd vss 10f

xti trackb track vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtj trackb track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RANGE GATING
xg0 code0 range r0 vddb vss mootrim_line_and
xg1 code1 range r1 vddb vss mootrim_line_and
xg2 code2 range r2 vddb vss mootrim_line_and
xg3 code3 range r3 vddb vss mootrim_line_and
xg4 code4 range r4 vddb vss mootrim_line_and
xg5 code5 range r5 vddb vss mootrim_line_and
xg6 code6 range r6 vddb vss mootrim_line_and
xgx extra range rx vddb vss mootrim_line_and

* STAGES
* Each low bit sits on as many odd stages as even ones (bit 0 and the extra
* unit take one each), so a PMOS to NMOS current mismatch moves rising and
* falling edges alike.
xs0 in n1 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage
xs1 n1 n2 pg nd code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_stage
xs2 n2 n3 pg nd code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_stage
xs3 n3 n4 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage
xs4 n4 n5 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage
xs5 n5 n6 pg nd code6 r6 code5 r5 code4 r4 code1 r1 vdd vss mootrim_line_stage
xs6 n6 n7 pg nd code6 r6 code5 r5 code4 r4 code1 r1 vdd vss mootrim_line_stage
xs7 n7 n8 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage
xs8 n8 n9 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage
xs9 n9 n10 pg nd code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_stage
xs10 n10 n11 pg nd code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_stage
xs11 n11 n12 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage
xs12 n12 n13 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage
xs13 n13 n14 pg nd code6 r6 code5 r5 code4 r4 code0 r0 vdd vss mootrim_line_stage
xs14 n14 n15 pg nd code6 r6 code5 r5 code4 r4 extra rx vdd vss mootrim_line_stage
xs15 n15 n16 pg nd code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_stage

* OUTPUT BUFFER
xbp1 nb n16 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about one stage's input load
xbn1 nb n16 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 out nb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the next block's input
xbn2 out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwb nb vss 5f
.ends mootrim_line
