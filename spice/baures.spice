* ------------------------------------------------------------------------------
* baures.spice   Baures resonator macro, top level
* ------------------------------------------------------------------------------

.include baures_analog.spice
.include ../build/seq/baures_seq.spice

.subckt baures VDD VSS INP INN SUMP SUMN OUTP OUTN CODE4 CODE3 CODE2 CODE1 CODE0
+ BAND PD CLK READY

* wake-up sequencer, synthesised to kit cells
xseq      VDD VSS CLK PD BIAS_EN CMFB_EN RELEASE READY CLKG     baures_seq

* boost rail for the bank switches and the clamp
xboost    VDD VSS CLKG VBOOST                                   baures_boost

* resonator with its amplifier closed on itself
xana      VDD VSS INP INN SUMP SUMN OUTP OUTN OUTP OUTN CMG CMG
+         CODE0 CODE1 CODE2 CODE3 CODE4 BAND VBOOST PD BIAS_EN CMFB_EN RELEASE
+         baures_analog
.ends baures
