Decision logic
==============

A start just after reset was lost
---------------------------------

The start synchroniser first cleared to ones, so that a start held high through reset would not
begin a readout. The first whole-circuit run raised start 35 ns after the reset release, before
the synchroniser had taken its first sample, and the logic saw no rising edge at all. The readout
never began and the run ended with no flag. The synchroniser now clears to zeros. A start that is
high at the release counts as a rising edge there, and the logic bench has a case for a start
between the release and the first sampling edge.
