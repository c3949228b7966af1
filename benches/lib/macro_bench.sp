* ------------------------------------------------------------------------------
* macro_bench.sp   loads, clock and code pins around the whole macro
* ------------------------------------------------------------------------------

* The including deck places xdut (baures) and drives pds, the power-down
* source node, sp/sn, the input source nodes, and dacp/dacn, the DAC's.
* Signals reach the macro through 1 kOhm with 1 ns edges, and the input
* through 50 Ohm.
vref      vref   0      {0.6*vdd}
vhalf     half   0      {vdd/2}
rpd       pds    pd     1k

* 40 MHz clock
vclk      clks   0      pulse(0 {vdd} {clock_start} 1n 1n 11.5n 25n)
rclk      clks   clk    1k

* input
rsp       sp     inp    50
rsn       sn     inn    50

* modulator loads. The DAC resistors return to dacp and dacn, which the
* including deck drives, through the DAC switches' on-resistance.
rdsp      dacp   dacsp  100
rdsn      dacn   dacsn  100
xrdp      sump   dacsp  0   sky130_fd_pr__res_high_po W=1 L=29.6
xrdn      sumn   dacsn  0   sky130_fd_pr__res_high_po W=1 L=29.6
xrlp      outp   vref   0   sky130_fd_pr__res_high_po W=1 L=29.6
xrln      outn   vref   0   sky130_fd_pr__res_high_po W=1 L=29.6

* code pins, LSB first
vc0       c0s    0      {vdd*(floor(code/1)-2*floor(code/2))}
vc1       c1s    0      {vdd*(floor(code/2)-2*floor(code/4))}
vc2       c2s    0      {vdd*(floor(code/4)-2*floor(code/8))}
vc3       c3s    0      {vdd*(floor(code/8)-2*floor(code/16))}
vc4       c4s    0      {vdd*(floor(code/16)-2*floor(code/32))}
rc0       c0s    code0  1k
rc1       c1s    code1  1k
rc2       c2s    code2  1k
rc3       c3s    code3  1k
rc4       c4s    code4  1k

* band pin
vband     bands  0      {vdd*band}
rband     bands  band   1k

* ready flag load, one kit buffer
xrdy      ready  0 0 vdd vdd ready_out             sky130_fd_sc_hd__buf_2
