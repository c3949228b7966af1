* ------------------------------------------------------------------------------
* full_scale.sp   the modulator's full scale at the resonator
* ------------------------------------------------------------------------------

* The DAC reference is a side's step from VCM through the DAC resistor. One
* clock period of full DAC current against a full-scale input sets the
* output swing, as a differential peak.
.param dac_full   = 0.25
.param full_scale = 0.46
