* Drawn by layout/mootrim_line.tcl. This schematic holds no wire
* capacitors: the wire loads come from the layout's extraction, and the
* schematic is the one compared with the layout.

* UNIT PAIR
* One unit position: unit A switches with its bit, unit B with its bit only
* in the slow range. Each unit is its own MIM instance with its own switch
* beside it, so its bottom plate wiring stays short; a bit's switches in
* parallel give every unit the same R_on C_u.
.subckt mootrim_line_unit node bit bitr vss
xca node bota sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb node botb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsa bota bit vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ lag R_on (C_u + C_j) under 3 ps at ss
xsb botb bitr vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ unit B works in the slow range only, where its lag counts half
.ends mootrim_line_unit

* STARVED CELL
.subckt mootrim_line_cell in out pg ng b6 b6r b5 b5r b4 b4r bl blr vdd vss
xps ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ V_DS,sat near 0.15 V, for headroom at ss
xpi out in ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt against the ss dead band; wider lowers the ss lock current but raises D0
xni out in ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt; sets the ss lock current at little gate load
xns ns ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l=0.3 against DIBL
xu6a out b6 b6r vss mootrim_line_unit $ bit 6: four positions
xu6b out b6 b6r vss mootrim_line_unit
xu6c out b6 b6r vss mootrim_line_unit
xu6d out b6 b6r vss mootrim_line_unit
xu5a out b5 b5r vss mootrim_line_unit $ bit 5: two positions
xu5b out b5 b5r vss mootrim_line_unit
xu4 out b4 b4r vss mootrim_line_unit $ bit 4: one position
xul out bl blr vss mootrim_line_unit $ one low bit or the extra unit
.ends mootrim_line_cell

* RANGE GATE
.subckt mootrim_line_and a b y vdd vss
xpa nb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna nb a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo y nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives up to 64 group switches
xno y nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* OUTPUT BUFFER
xbp1 nb n16 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loads n16 as a cell's switches load the other nodes
xbn1 nb n16 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbp2 out nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the next block's input
xbn2 out nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mootrim_line
