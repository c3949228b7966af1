* ------------------------------------------------------------------------------
* baures_analog.spice   resonator, amplifier, bank, bias and clamp
* ------------------------------------------------------------------------------

.include baures_core.spice
.include baures_resonator.spice

* AOUTP/AOUTN are the amplifier outputs and CMGI its load gates. The top level
* ties them to OUTP/OUTN and CMGO, and the loop benches break them with probes.
.subckt baures_analog VDD VSS INP INN SUMP SUMN OUTP OUTN AOUTP AOUTN CMGO CMGI
+ CODE0 CODE1 CODE2 CODE3 CODE4 BAND VBOOST PD BIAS_EN CMFB_EN RELEASE

* bias and common-mode reference
xbias     VDD VSS PD BIAS_EN NBIAS VCM                      baures_bias

* amplifier and its common-mode loop
xcore     VDD VSS BP BN AOUTP AOUTN NBIAS NBIASO CMGI VCM   baures_core
xcmfb     VDD VSS OUTP OUTN VCM NBIAS CMFB_EN RELEASE CMGO NBIASO
+                                                           baures_cmfb
xclamp    OUTP OUTN CLAMP VSS                               baures_clamp
xshr      VDD VSS VBOOST RELEASE UNCLAMP CLAMP              baures_shift

* network, banks, their switch drive and the keepers' reference
xkeep     VDD VSS PD KVCM                                   baures_keep
xres      VDD VSS INP INN SUMP SUMN BP BN OUTP OUTN KVCM
+         CODE0 CODE1 CODE2 CODE3 CODE4 BAND VBOOST         baures_resonator

* estimated wire loads of the bias lines
cwnb      NBIAS   VSS  150f
cwvc      VCM     VSS  50f
.ends baures_analog
