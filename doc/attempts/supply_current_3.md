# Supply current at tt, 0.40 mA project row: attempt 3

## 1. Change

The logic placed at 70% utilization and a placement density of 0.85, from 55% and 0.75,
to shorten its routed nets further (Design failures, 35).

## 2. Run

The flow's routed wiring of the denser placement, read from its SPEF, against the 55%
placement; at the macro's final time step the short deck with the extracted column
(`make idd-split IDD_SPLIT_VIEW=`).

## 3. Figure

The routed total rose from 185.5 to 265.5 fF, so the change was undone. The short deck at
the final time step gives 0.4156 mA at tt (logic 0.238 mA); bench macro in the clean-clone
CI run of commit 24a4a13 gives 0.415 mA. What is left sits in the drawn column (the
keeper's 1 um gates on each sense output) and in the write drivers' pull-ups, on which the
write-margin rows rest.
