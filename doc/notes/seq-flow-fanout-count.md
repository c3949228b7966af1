# Fanout count in OpenSTA

## Seen
In an openroad session that reads the routed sequencer, its Liberty, SPEF and SDC, `sta::max_fanout_violation_count` crashed with signal 11 in `sta::CheckFanouts::check`. The slew and capacitance counts in the same session returned normally. The crash did not depend on the SDC, since a file holding only the clock crashed as well.

## Cause
The count does not crash once `report_check_types -max_fanout` has run in the session, so it seems to rely on state that only the report sets up in this OpenROAD build (26Q2). The flow's own final report runs the report before the count, which is why the flow itself does not crash.

## Fix
scripts/seq_flow_check.tcl runs `report_check_types -max_slew -max_capacitance -max_fanout -violators` before it reads the three counts. A crash would still end the session before its report is closed, and the flow script then fails.
