* ------------------------------------------------------------------------------
* boost_replica.sp   clocked boost rail replica for small-signal benches
* ------------------------------------------------------------------------------

* An AC analysis cannot run the charge pump, so a small-signal bench runs this
* replica in a short transient first and sets its own boost source to the
* lowest level that the replica holds once settled. It needs the bench nodes
* vdd, code0 to code4 and band.
vrclk     rclks  0      pulse(0 {vdd} 2n 1n 1n 11.5n 25n)
rrclk     rclks  rclk   1k
xrbuf     rclk   0 0 vdd vdd rclkg                 sky130_fd_sc_hd__clkbuf_4
xrpump    vdd 0 rclkg rboost                       baures_boost
xrsh0     vdd 0 rboost code0 rsw0 rkp0             baures_shift
xrsh1     vdd 0 rboost code1 rsw1 rkp1             baures_shift
xrsh2     vdd 0 rboost code2 rsw2 rkp2             baures_shift
xrsh3     vdd 0 rboost code3 rsw3 rkp3             baures_shift
xrsh4     vdd 0 rboost code4 rsw4 rkp4             baures_shift
xrshb     vdd 0 rboost band  rswb rkpb             baures_shift
xrshr     vdd 0 rboost vdd   rsw5 rkp5             baures_shift
