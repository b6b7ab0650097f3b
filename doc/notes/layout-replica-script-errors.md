# A script error that left the old GDS in place

A procedure named `snap` in the replica's drawing file replaced Magic's own `snap` command, and the script stopped at its first use with "wrong # args". Magic still exited with status 0, so `make` reported success and signoff went on judging the GDS from the run before. The procedure is now `on_grid`.

The make rule for build/layout/replica.gds now deletes the GDS before Magic runs and fails when no GDS comes out, printing the errors from the log. The shifter pair's rule is unchanged.
