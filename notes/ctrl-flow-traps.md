# Traps of the control logic flow

The first run of flow/run_flow.tcl routed julmon_ctrl with no violation and met every slack
row, so no design change was needed. These traps were met on the way.

## Two versions of the cell Liberty

The ORFS platform carries its own copies of the sg13g2_stdcell Liberty files, and they are
older than the kit's (revision 0.1.3 against 0.1.4 in
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib). The two differ in footprint names, pin
capacitance ranges and sdf conditions, in about 7,000 lines of diff for the slow file.
flow/config.mk therefore gives CORNERS the kit's slow and fast files, so the flow repairs
against the same views that flow/slack.tcl judges. Synthesis still reads the platform's
typical file.

## check_setup returns 1 when clean

OpenROAD's check_setup prints what it finds and returns 0, and returns 1 when it finds
nothing. slack.tcl first treated the 1 as a finding and stopped on a clean design
(/tmp/flow/run1/slack_slow.log). It now stops when check_setup returns 0, which a bare
clock without port delays confirmed (3 inputs and 17 outputs without delays, 18
unconstrained endpoints).

## The flow writes into its working folder

The flow's steps drop files into the folder that make runs in, and FLOW_HOME is writable
on this machine. run_flow.tcl therefore runs `make -f $FLOW_HOME/Makefile` from the work
folder, never `make -C $FLOW_HOME`.

## A clean route leaves an empty DRC report

The detailed router writes its report even when it ends with no violation, as an empty
file. The script reads the count from the router's last "Number of violations" line and
requires the report to exist and hold that many entries, so an empty report reads zero
and a missing one fails.
A route stopped after its second iteration (DETAILED_ROUTE_END_ITERATION=1, the flow's
route target in /tmp/flow/viol) still ended without an error. Its log counted 32
violations and its report held 32 entries, which the script reads as 32, so only the
figure catches an unfinished route.
