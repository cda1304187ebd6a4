* glasense core
.subckt glasense_core BL BLB PRE_B PS_B OC OC_B XE XE_B TW SAE BYE BYE_B LAT DOUT TM INJE SIGN
+ MAG0 MAG1 MAG2 MAG3 INJ VDDA VDDO VDDI VSS

* bitline precharge and amplifier, supply group A
XPC PRE_B BL BLB VDDA glasense_precharge
XSA BL BLB OC OC_B XE XE_B PS_B TW SAE BYE BYE_B VDDA VSS glasense_senseamp

* output latch, supply group O
XOL BL BLB LAT DOUT VDDO VSS glasense_outlatch

* margin injector
XIN BL BLB TM INJE SIGN MAG0 MAG1 MAG2 MAG3 INJ VDDI VSS glasense_injector

.ends glasense_core
