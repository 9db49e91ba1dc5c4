# Eclipse bench stalled on the photodiode's sidewall charge

At fs, 1.7 V, 85 C with passives high the eclipse bench stopped in the first whole-line run (0.1 uA) with "Timestep too small" at 4.032 us, naming node rst (`signoff sim crossings/tulca.toml eclipse --corner fs_hot_high --samples 0 -j 1`, commit 766ac7c). PIX was falling at 0.48 V/us and stalled at -0.09999994 V, so the photodiode (sky130_fd_pr__diode_pw2nd_05v5, 25 um2 and 20 um) sat 0.1 V forward. The failure repeats exactly from the same deck. Runs that seemed to pass had lost signoff's closing `.param vdd=1.7` and were at 1.8 V.

## Cause

ngspice's diode (dioload.c, the same in every version we found) computes the sidewall depletion charge above FCS x PHP(T) as

    Q = CJSW' x F1 + CJSW'/F2SW x (F3SW x (V - FCS x PHP) + MJSW/(2 PHP) x (V^2 - (FCS x PHP)^2))

where F1 is the bottom junction's term, VJ(T) x (1 - (1 - FC)^(1 - M))/(1 - M). Below that voltage the charge is PHP x CJSW' x (1 - (1 - V/PHP)^(1 - MJSW))/(1 - MJSW), which reaches CJSW' x 0.100 V at the switch. The two meet only if the sidewall has the bottom's VJ and M. The kit card has VJ 0.729 V, TPB 1.23 mV/K and M 0.44 for the bottom, and PHP 0.2 V, TPHP 0 and MJSW 0.0009 for the sidewall, with FC and FCS at 0.5. So the charge steps up by CJSW' x (F1 - 0.100 V) when the junction passes 0.1 V forward.

| Temperature | Bottom F1 | Step for the pixel's 0.87 fF of sidewall |
|---|---|---|
| -20 C | 0.452 V | 0.31 fC |
| 27 C | 0.419 V | 0.28 fC |
| 85 C | 0.378 V | 0.24 fC |

A ramp of the kit diode alone from 0 to 0.2 V forward at 85 C, with and without its perimeter, gives a step of 0.2433 fC at 0.1 V against 0.2428 fC from the formula. Past the step, trapezoidal integration rings at 2 x 0.24 fC divided by the step size.

The 0.1 uA photocurrent needs 2.4 ns to carry that step. For a shorter step no voltage solves the node, so Newton does not converge and every cut in the step makes it worse. The eclipse bench crosses 0.1 V in every whole-line run. At fs_hot_high PIX reaches it during the CLP edge (4.030 to 4.032 us), a breakpoint where the step is already short. That is why small changes of diode area or of the MIM moved the failure away.

The figures that `show` gave at the stall (id = -217 A, gd = 234765) are the diode's charge companion at a 2.5e-20 s step, not its DC current. That current is about 0.2 nA at 0.1 V forward. The knee current IK (1300 A/m2, tens of kA for this area) has no effect, and the "IKR too small" warning only reports that IKR = 0 disables the reverse knee, as the card intends. The kit's parameters are sound. The fault is ngspice's choice of F1.

## Fix

After every reset (which reloads the deck) the eclipse bench sets the pixel diode's PHP and TPHP to 1.1486 times the bottom's VJ and TPB (0.83733 V and 1.4113 mV/K). That ratio makes the sidewall's own F1 equal the bottom's at every temperature, so the sidewall charge is continuous. With MJSW 0.0009 the sidewall capacitance depends on PHP only through (1 - V/PHP)^-0.0009, which moves it by at most 0.11 % (about 1 aF) from -1.9 V to 0.1 V, against 210 fF on the node. The bench fails with eclipse_mv = -1000 if the model xchannel.xpixel.xdiode:ndiode is not found. That will happen once the pixel is drawn and its diode gets an extracted name. The same ramp with the change shows no step and gives the same total charge less 0.24 fC.

No other bench drives PIX below ground in a transient, so only benches/eclipse.sp changes.

## Runs

eclipse_mv on commit 226a0ff (extracted core, pixel schematic):

| Run | eclipse_mv |
|---|---|
| `signoff sim crossings/tulca.toml eclipse --corner fs_hot_high --samples 0 -j 1` | 129.51 |
| `signoff sim crossings/tulca.toml eclipse --corner fs_hot --samples 0 -j 1` | 136.06 |
| `signoff sim signoff/tulca.toml eclipse --corner tt` | 210.55 |
| `signoff sim signoff/tulca.toml eclipse --corner ss_cold` | 60.17 |
| `signoff sim signoff/tulca.toml eclipse --corner ss_hot` | 156.16 |
| `signoff sim signoff/tulca.toml eclipse --corner ff_hot` | 367.72 |
| `signoff sim signoff/tulca.toml eclipse --corner sf_cold` | 154.89 |

At fs_hot the deck without the change gives whole-line bus levels that differ from these by 0.4 uV at most. At fs_hot_high the four whole-line runs that completed before the change are equal to 0.1 uV, and the bus at 300 mV of swing moved by 0.5 uV.
