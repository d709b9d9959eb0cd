.subckt sunwake_bootsw IN OUT CK CKB VDDA VSSA

* SWITCH
xsw IN GATE OUT VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1.5 pF in a few ns

* BOOT CAPACITOR
xcboot TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF against the gate load

* RECHARGE WHILE OFF
xcharge TOP GATE VDDA TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refills the capacitor
xbotdis BOT CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bottom plate to ground

* GATE DISCHARGE
* The gate sits at VIN + VDDA while on, so the pull-down is split by a device with its gate at
* VDDA, and the middle node is held at VDDA while on to keep every drain-source drop below 1.98 V.
xgateoff GATE VDDA MID VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; faster than the split node
xmidoff MID CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slow, so MID trails GATE
xmidhold MID CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the split node

* BOOST PATH
xtop GATE PG TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; top plate onto the gate
xfollow IN GATE BOT VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bottom plate follows IN

* BOOST PATH CONTROL
xpgstart PG CK BOT VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; starts the boost
xpghold PG GATE BOT VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds PG at IN
xpgoff PG GATE TOP TOP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; turns the boost path off
xpgup VDDA CKB PG VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lifts PG when the switch opens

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
