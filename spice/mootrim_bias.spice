* Wire loads are estimates: 10 fF on the control node and each gate line
* (capacitors named cw*).

.subckt mootrim_bias ibias track pg ng vddb vss

* INPUT DIODE
xin ibias ibias vddb vddb sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ lvt, so ibias keeps the DAC's headroom at ss; l=2 against the mirror's corner drift

* FILTER
* While track is low the control node is held on the diode, so a filter
* engaged later starts from the present current and not from an old one.
* Both bypass devices are lvt. A standard PMOS is off at ss with ctrl near
* 0.65 V, and the weak bypass then added about 2 ns to the replica settling.
xbp ibias track ctrl vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass while track is low
xbn ibias trackb ctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half-width dummies on the control node take back the channel charge and
* gate feedthrough that the bypass leaves there when track rises. Without
* them the node jumped 15 mV at ff and the main line ran 7% slow for
* several hundred ns after the hand-over.
xbpd ctrl trackb ctrl vddb sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half of xbp
xbnd ctrl track ctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half of xbn
* The resistor pairs NMOS and PMOS, because the control node sits at 0.7 V
* at ss and at 1.4 V at ff, where either device alone is nearly off.
xrp1 ibias vss rp vddb sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 Mohm
xrp2 rp vss ctrl vddb sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn1 ibias vddb rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=20 fails the ss model check
xrn2 rn vddb ctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf ctrl vddb sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 0.1 pF, tau of a few hundred ns
cwc ctrl vss 10f

* FILTERED COPY
xcp copy ctrl vddb vddb sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1/4 of the input current
xcn copy copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=1 keeps the copy node's gate area small, since it carries only 1/4 of the current

* PMOS GATE LINE
xpn pg copy vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 5.5 times the copy
xpd pg pg vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ 1:4 to the starving PMOS
cwp pg vss 10f

* NMOS GATE LINE
xnp ng pg vddb vddb sky130_fd_pr__pfet_01v8 w=18.75 l=0.3 ad=5.4375 as=5.4375 pd=38.08 ps=38.08 $ half the PMOS line's current
xnd ng ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1:8 to the starving NMOS
cwn ng vss 10f

* TRACK INVERTER
xti trackb track vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtj trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mootrim_bias
