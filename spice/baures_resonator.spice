* ------------------------------------------------------------------------------
* baures_resonator.spice   resonator network, tuning banks and switch drive
* ------------------------------------------------------------------------------

* BP/BN is node B, the amplifier input, and SUMP/SUMN node A.
.subckt baures_resonator VDD VSS INP INN SUMP SUMN BP BN OUTP OUTN KVCM
+ CODE0 CODE1 CODE2 CODE3 CODE4 BAND VBOOST

* resonator resistors
xnet      INP INN SUMP SUMN BP BN OUTP OUTN VSS             baures_network

* tuning banks, C1 from node A to the output, C2 from node A to node B,
* each with its band capacitor
xc1p      SUMP OUTP KVCM VSS S0 S1 S2 S3 S4 K0 K1 K2 K3 K4 SB KB  baures_bank
xc2p      SUMP BP   KVCM VSS S0 S1 S2 S3 S4 K0 K1 K2 K3 K4 SB KB  baures_bank
xc1n      SUMN OUTN KVCM VSS S0 S1 S2 S3 S4 K0 K1 K2 K3 K4 SB KB  baures_bank
xc2n      SUMN BN   KVCM VSS S0 S1 S2 S3 S4 K0 K1 K2 K3 K4 SB KB  baures_bank

* bank switches on the boost rail
xsh0      VDD VSS VBOOST CODE0   S0      NC0        baures_shift
xsh1      VDD VSS VBOOST CODE1   S1      NC1        baures_shift
xsh2      VDD VSS VBOOST CODE2   S2      NC2        baures_shift
xsh3      VDD VSS VBOOST CODE3   S3      NC3        baures_shift
xsh4      VDD VSS VBOOST CODE4   S4      NC4        baures_shift
xshb      VDD VSS VBOOST BAND    SB      NCB        baures_shift

* keeper gates at VDD
* The keepers are thin-oxide with their gates at VDD, which leaves them in weak
* inversion at KVCM, megaohms. KVCM is a divider of its own, so the off plates
* that power-down emptied recharge without pulling on the CMFB's VCM.
xkp0      CODE0 VSS VSS VDD VDD K0                  sky130_fd_sc_hd__inv_1
xkp1      CODE1 VSS VSS VDD VDD K1                  sky130_fd_sc_hd__inv_1
xkp2      CODE2 VSS VSS VDD VDD K2                  sky130_fd_sc_hd__inv_1
xkp3      CODE3 VSS VSS VDD VDD K3                  sky130_fd_sc_hd__inv_1
xkp4      CODE4 VSS VSS VDD VDD K4                  sky130_fd_sc_hd__inv_1
xkpb      BAND  VSS VSS VDD VDD KB                  sky130_fd_sc_hd__inv_1

* estimated wire loads of the network
cwop      OUTP    VSS  40f
cwon      OUTN    VSS  40f
cwbp      BP      VSS  20f
cwbn      BN      VSS  20f
cwap      SUMP    VSS  30f
cwan      SUMN    VSS  30f
cwkv      KVCM    VSS  50f
.ends baures_resonator
