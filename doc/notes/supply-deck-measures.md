# Supply deck lost its measures

The first supply deck measured the dark line at the corner's supply and then used the measured `supply` to set the next line's supply, 50 mV lower and higher. The run stopped with "vector supply is not available", then "Wrong format in line 'alterparam vdd='" and "argument out of range for divide" (`signoff sim signoff/tulca.toml supply --corner tt`). Any ngspice error voids a run, so no figure came out.

Cause: a `meas` result is a vector of the transient's plot. The next `tran` makes a new plot the current one, and the old measures are no longer in scope, so the expressions that used them were empty.

Fix: every measure that a later run needs is copied into a control variable (`set dark = "$&dark"`) right after its transient, and the later lines use the variable. The printed figures are made from variables at the end for the same reason.

## Temperature after reset

The temperature coefficient comes from a dark line 20 K from the corner's temperature, set inside the deck with `option temp`. A short deck showed that `reset` puts back the temperature of the `.temp` line that signoff writes. The option is therefore given after the `reset` that precedes the second-temperature line, and the following `reset` restores the corner's temperature for the supply steps. The bench reads the temperature of each run from a B source of `temper`, and the second-temperature dark line at tt (457.86 mV at 47 C) equals the dark line of `signoff sim signoff/tulca.toml supply --corner tt --at temp=47`.
