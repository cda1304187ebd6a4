glasense amplifier at the first tail step, small signal
* Hand-written. The model's command bench puts the kit header, the cells and the .param line of
* vbl, vblb, vgl and vgr (each node at the first tail step of its own sense run) above this text.

* supplies
VVDDA vdda 0 {vdd}
VVDDO vddo 0 {vdd}
VVDDI vddi 0 {vdd}
VVDDM vddm 0 {vdd}
VVDDD vddd 0 {vdd}

* phase of the first tail step: precharge off, offset switches open, cross switches closed, footer and tail on
VPRE pre_b 0 {vdd}
VPS ps_b 0 {vdd}
VOC oc 0 0
VOCB oc_b 0 {vdd}
VXE xe 0 {vdd}
VXEB xe_b 0 0
VTW tw 0 {vdd}
VSAE sae 0 {vdd}
VBYE bye 0 0
VBYEB bye_b 0 {vdd}
VLAT lat 0 0
VTM tm 0 0
VINJE inje 0 0
VSIGN sign 0 0
VMAG0 mag0 0 0
VMAG1 mag1 0 0
VMAG2 mag2 0 0
VMAG3 mag3 0 0
VINJ inj 0 0

* drawn core on the column's bitline load, wordlines and write driver off
XCORE bl blb pre_b ps_b oc oc_b xe xe_b tw sae bye bye_b lat dout tm inje sign mag0 mag1 mag2 mag3 inj
+ vdda vddo vddi 0 glasense_core
XBC0 bl blb 0 vddm 0 glasense_bitcell
XBC1 bl blb 0 vddm 0 glasense_bitcell
XBC2 bl blb 0 vddm 0 glasense_bitcell
XBC3 bl blb 0 vddm 0 glasense_bitcell
XBC4 bl blb 0 vddm 0 glasense_bitcell
XBC5 bl blb 0 vddm 0 glasense_bitcell
XBC6 bl blb 0 vddm 0 glasense_bitcell
XBC7 bl blb 0 vddm 0 glasense_bitcell
XBC8 bl blb 0 vddm 0 glasense_bitcell
XBC9 bl blb 0 vddm 0 glasense_bitcell
XBC10 bl blb 0 vddm 0 glasense_bitcell
XBC11 bl blb 0 vddm 0 glasense_bitcell
XBC12 bl blb 0 vddm 0 glasense_bitcell
XBC13 bl blb 0 vddm 0 glasense_bitcell
XBC14 bl blb 0 vddm 0 glasense_bitcell
XBC15 bl blb 0 vddm 0 glasense_bitcell
XWD 0 0 bl blb vddd 0 glasense_wrdrv
CDOUT dout 0 5f

* hold the bitlines and the stored gates at dc only
* The bitlines really discharge at the tail current and the gates float on CL and CR, so each
* is tied to its level through 1 H, which is open above a few MHz. lgate shorts the gates for
* the run that breaks the loop.
LBL bl bl_bias 1
VBL bl_bias 0 {vbl}
LBLB blb blb_bias 1
VBLB blb_bias 0 {vblb}
LGL xcore.xsa_gl gl_bias {lgate}
VGL gl_bias 0 {vgl}
LGR xcore.xsa_gr gr_bias {lgate}
VGR gr_bias 0 {vgr}

* differential test current, into BL and out of BLB, so half the pair sees 2/v(bl,blb)
IIN blb bl dc 0 ac 1

* one unit of CL
VCU unit_top 0 dc 0 ac 1
XCU unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* one of each offset switch device, on, with its channel at the stored gate level
VSWN switch_n_gate 0 dc {vdd} ac 1
XSWN switch_channel switch_n_gate switch_channel 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VSWP switch_p_gate 0 dc 0 ac 1
XSWP switch_channel switch_p_gate switch_channel vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
VSWC switch_channel 0 {vgl}

.param lgate=1

.control
* admittance of half the pair with the loop closed, over the band of the regeneration
op
ac dec 10 10meg 3g
let admittance = 2/(v(bl)-v(blb))
let conductance = real(admittance)
let susceptance = imag(admittance)
let gate_ratio = real((v(xcore.xsa_gl)-v(xcore.xsa_gr))/(v(bl)-v(blb)))
let unit = imag(-i(vcu))
let switch_n = imag(-i(vswn))
let switch_p = imag(-i(vswp))
wrdata loop.txt conductance susceptance gate_ratio unit switch_n switch_p
* the same with the gates held, which leaves the load alone
alterparam lgate=1e-12
reset
ac dec 10 10meg 3g
let admittance = 2/(v(bl)-v(blb))
let conductance = real(admittance)
let susceptance = imag(admittance)
wrdata load.txt conductance susceptance
* noise of the pair, switches and load, referred to the test current
alterparam lgate=1
reset
noise v(bl,blb) iin dec 10 1e5 1e11
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
