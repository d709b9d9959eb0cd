.subckt sunwake_bootsw IN OUT CK CKB VDDA VSSA

* SWITCH
* The devices whose gate is boosted sit in an isolated p-well on BOT, so their gate-to-bulk voltage
* is the boost and not VIN + VDDA. BOT is at VSSA while the switch is off. xpgstart shares that
* well, so its gate at VDDA faces IN and not VSSA while the switch is on.
xsw IN GATE OUT BOT sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1.5 pF in a few ns

* ISOLATED WELL
* The deep n-well ties to VDDA through its n-well ring. BOT never rises above the input range
* (1.4 V at most), so the p-well junction stays reversed, and the well's capacitance to the
* substrate lands on the supply rather than on TOP, where it would cost boost. The PMOS n-well on
* TOP is therefore drawn apart from the ring.
* Sizes are those of a 4 um by 8 um p-well that holds xsw as one finger, xfollow, xpgstart,
* xpghold and the BOT tap. The deep n-well encloses it by 1.03 um, and the ring reaches 0.4 um
* beyond the deep n-well (61 um2, 36 um outer edge).
dpwell BOT VDDA sunwake_pw2dn area=32 pj=24
xdnwell VSSA VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=61 perim=36

* P-WELL JUNCTION MODEL
* The kit's combined pw2dn card with rs = 0, as in the kit's own pw2dn_noresistor model. The
* combined card gives rs = 900e-12 ohm, which ngspice divides by the area in um2, and the internal
* node that this leaves about 30 pOhm from BOT stops every run with "Timestep too small" at the
* first fast edge on BOT (591 ns into the stress bench at ff_hot).
.model sunwake_pw2dn d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30
+ gap1=0.000473 gap2=1110

* BOOT CAPACITOR
xcboot TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, boosts the gate by about 1.3 V at ff_hot

* CLOCK FILTERS
* The kit phase buffers overshoot the rails by 10 to 30 mV for about 0.1 ns at ff_hot. Every device
* gated by the phase lines takes them through a poly resistor into its own gate load, which
* filters most of the overshoot. CKBF arrives about 1 ns late, CKF about 0.4 ns.
xrck CK CKF VSSA sky130_fd_pr__res_high_po_0p35 l=44 ; about 52 kOhm, softens the boost start
xrckb CKB CKBF VSSA sky130_fd_pr__res_high_po_0p35 l=110 ; about 120 kOhm

* RECHARGE WHILE OFF
xcharge TOP GATE VDDA TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refills the capacitor
xbotdis BOT CKBF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds BOT while PG discharges into it

* GATE DISCHARGE
* The gate sits at VIN plus the boost while on, so the pull-down is split by a device with its
* gate at VDDA. The middle node rises through it to VDDA less a threshold and floats there while
* on. A hold at VDDA would let the rising gate kick it above the rail and would precharge the gate
* before CK rises.
xgateoff GATE VDDA MID VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; faster than the split node
xmidoff MID CKBF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; slow, so MID trails GATE, short, so its falling gate kicks MID little

* BOOST PATH
xtop GATE PG TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; top plate onto the gate
xfollow IN GATE BOT BOT sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; bottom plate follows IN

* BOOST PATH CONTROL
xpgstart PG CKF BOT BOT sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; starts the boost
xpghold PG GATE BOT BOT sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds PG at IN
xpgoff PG GATE TOP TOP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; turns the boost path off
xpgup VDDA CKBF PG VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lifts PG when the switch opens

* WIRE LOADS
cw_in IN VSSA 5f
cw_out OUT VSSA 5f
cw_ck CK VSSA 3f
cw_ckb CKB VSSA 3f
cw_gate GATE VSSA 3f
cw_top TOP VSSA 3f
cw_bot BOT VSSA 3f
cw_mid MID VSSA 2f
cw_pg PG VSSA 2f
.ends
