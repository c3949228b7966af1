* ------------------------------------------------------------------------------
* resonator_bench.sp   loads, sources and code pins around baures_analog
* ------------------------------------------------------------------------------

* The instance xdut (baures_analog) is placed by the including deck, which
* also sets the parameters code, band and input_ac. The loads follow the modulator:
* DAC resistors on node A, the second resonator's input resistors on the
* outputs, both returning to a reference at 0.6 VDD.
vdd       vdd    0      {vdd}
vref      vref   0      {0.6*vdd}
vbst      vboost 0      {2*vdd}

* input, 50 Ohm source, input_ac differential
vsp       sp     vref   dc 0 ac {input_ac/2}
vsn       sn     vref   dc 0 ac {-input_ac/2}
rsp       sp     inp    50
rsn       sn     inn    50

* modulator loads
xrdp      sump   vref   0   sky130_fd_pr__res_high_po W=1 L=29.6
xrdn      sumn   vref   0   sky130_fd_pr__res_high_po W=1 L=29.6
xrlp      outp   vref   0   sky130_fd_pr__res_high_po W=1 L=29.6
xrln      outn   vref   0   sky130_fd_pr__res_high_po W=1 L=29.6

* static controls
vpd       pd     0      0
vben      ben    0      {vdd}
vcen      cen    0      {vdd}
vrel      rel    0      {vdd}

* code pins, LSB first
vc0       code0  0      {vdd*(floor(code/1)-2*floor(code/2))}
vc1       code1  0      {vdd*(floor(code/2)-2*floor(code/4))}
vc2       code2  0      {vdd*(floor(code/4)-2*floor(code/8))}
vc3       code3  0      {vdd*(floor(code/8)-2*floor(code/16))}
vc4       code4  0      {vdd*(floor(code/16)-2*floor(code/32))}

* band pin
vband     band   0      {vdd*band}
