# Comparison operators in the cosim control block

The first version of the checks in benches/cosim.sp wrote window tests as `let x = vecmax(v(a) * (time > 0.5u))`. In an ngspice control block `>` redirects output to a file, so the line failed with a syntax error and the figure that used it was left undefined. The checks now use the control language's own operators (`gt`, `lt`, `eq`). Met in a trial deck for the cosim bench at tt, before the bench was first run through signoff.
