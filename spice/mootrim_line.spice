* Wire loads are estimates: 5 fF on each starved node, 10 fF on each gate
* line and 20 fF on each gated bit line (capacitors named cw*).

* UNIT GROUPS
* The A units of one bit in one cell share a switch whose width grows with
* the units it serves, so R_on C_u is the same in every group, and so do
* the B units. Each unit is its own MIM instance.
.subckt mootrim_line_unit1 node bit bitr vss
xca0 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb0 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsa bota bit vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ lag R_on (C_u + C_j) under 3 ps at ss
xsb botb bitr vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ unit B works in the slow range only, where its lag counts half
.ends mootrim_line_unit1

.subckt mootrim_line_unit2 node bit bitr vss
xca0 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xca1 node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb0 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb1 node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsa bota bit vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xsb botb bitr vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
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
xsa bota bit vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98
xsb botb bitr vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
.ends mootrim_line_unit4

* STARVED CELL
.subckt mootrim_line_cell in out pg ng b6 b6r b5 b5r b4 b4r bl blr vdd vss
xps ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ V_DS,sat near 0.15 V, for headroom at ss
xpi out in ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt against the ss dead band; wider lowers the ss lock current but raises D0
xni out in ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt; sets the ss lock current at little gate load
xns ns ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l=0.3 against DIBL
cw out vss 5f
xu6 out b6 b6r vss mootrim_line_unit4
xu5 out b5 b5r vss mootrim_line_unit2
xu4 out b4 b4r vss mootrim_line_unit1
xul out bl blr vss mootrim_line_unit1
.ends mootrim_line_cell

* RANGE GATE
.subckt mootrim_line_and a b y vdd vss
xpa nb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna nb a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo y nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives up to 64 group switches
xno y nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw y vss 20f
.ends mootrim_line_and

.subckt mootrim_line in out code0 code1 code2 code3 code4 code5 code6 extra range pg ng vdd vddb vss

* RANGE GATING
xg0 code0 range r0 vddb vss mootrim_line_and
xg1 code1 range r1 vddb vss mootrim_line_and
xg2 code2 range r2 vddb vss mootrim_line_and
xg3 code3 range r3 vddb vss mootrim_line_and
xg4 code4 range r4 vddb vss mootrim_line_and
xg5 code5 range r5 vddb vss mootrim_line_and
xg6 code6 range r6 vddb vss mootrim_line_and
xgx extra range rx vddb vss mootrim_line_and

* CELLS
* Each low bit sits on as many odd cells as even ones (bit 0 and the extra
* unit take one each), so a PMOS to NMOS current mismatch moves rising and
* falling edges alike.
xc0 in n1 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
xc1 n1 n2 pg ng code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_cell
xc2 n2 n3 pg ng code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_cell
xc3 n3 n4 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
xc4 n4 n5 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
xc5 n5 n6 pg ng code6 r6 code5 r5 code4 r4 code1 r1 vdd vss mootrim_line_cell
xc6 n6 n7 pg ng code6 r6 code5 r5 code4 r4 code1 r1 vdd vss mootrim_line_cell
xc7 n7 n8 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
xc8 n8 n9 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
xc9 n9 n10 pg ng code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_cell
xc10 n10 n11 pg ng code6 r6 code5 r5 code4 r4 code2 r2 vdd vss mootrim_line_cell
xc11 n11 n12 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
xc12 n12 n13 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
xc13 n13 n14 pg ng code6 r6 code5 r5 code4 r4 code0 r0 vdd vss mootrim_line_cell
xc14 n14 n15 pg ng code6 r6 code5 r5 code4 r4 extra rx vdd vss mootrim_line_cell
xc15 n15 n16 pg ng code6 r6 code5 r5 code4 r4 code3 r3 vdd vss mootrim_line_cell
cwp pg vss 10f
cwn ng vss 10f

* OUTPUT BUFFER
xbp1 nb n16 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loads n16 as a cell's switches load the other nodes
xbn1 nb n16 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbp2 out nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the next block's input
xbn2 out nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwb nb vss 3f
.ends mootrim_line
