* glasense offset-cancelled sense amplifier
.subckt glasense_senseamp BL BLB OC OC_B XE XE_B PS_B TW SAE BYE BYE_B VDD VSS

* threshold storage, two units a side for the cross-quad
XCL1 GL BL sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ about 29 fF a unit, CL/(CL+C_GL) near 0.8 with the drawn gate wiring
XCL2 GL BL sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ second unit of CL
XCR1 GR BLB sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ matches CL
XCR2 GR BLB sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ second unit of CR

* cross-coupled pair, two fingers a side for ABBA
XM1A DL GL S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 16 a side, regenerates through the drawn bitline load
XM1B DL GL S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of M1
XM2A DR GR S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches M1
XM2B DR GR S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of M2

* offset switches, gate to drain
* The gate and drain settle near 1.2 V, where the NMOS with its gate at VDD is off at ss and
* -40 C, so the PMOS carries the diode connection there and is made 3x. Low-threshold
* switches closed it better at ss but leaked enough at ff and 105 C to move the stored gates.
XOCNL GL OC DL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge at release
XOCPL GL OC_B DL VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, conducts at 1.2 V at ss
XOCNR GR OC DR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XOCNL
XOCPR GR OC_B DR VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches XOCPL

* cross switches, drain to opposite bitline
XXENL DL XE BLB VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, the pair current crosses with little drop
XXEPL DL XE_B BLB VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ carries the pair current near VDD
XXENR DR XE BL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XXENL
XXEPR DR XE_B BL VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XXEPL

* bypass switches, gate to own bitline
* They close at every precharge, so each gate starts the cancel at its restored bitline.
XBYNL GL BYE BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries a written 0 to the gate
XBYPL GL BYE_B BL VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, lifts the last quarter of a gate written to 0, which CL does not couple, before the cancel at ss
XBYNR GR BYE BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XBYNL
XBYPR GR BYE_B BLB VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XBYPL

* drain preset
XPSL DL PS_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, helps the precharge lift about 30 fF from VSS in the preset window
XPSR DR PS_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches XPSL

* diode footer from the cancel to the fall
XMF S S FT VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low threshold, holds S near 0.45 V so the diodes keep headroom at 1.62 V and -40 C
XMTW FT TW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only

* The tail is a switch above a longer device, both on SAE, which bound the pair's current so it
* decides with the bitlines' common mode near VDD and little drop across the cross switches.
XMT S SAE TS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x switch, sets most of the bound at ss with little area
XMTL TS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.5 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ long, keeps the bound within about 2x over the corners

.ends glasense_senseamp
