# Anti-eclipse clamp out of headroom

The first clamp in tulca_colload had a pfet_01v8_lvt input pair. With 1 uA of photocurrent on through the whole line it held the column line at 0.24 V instead of the 0.46 V of ECLIPSE at tt, and the eclipse bench gave -23.7 mV against the bus at 300 mV of swing (`signoff sim signoff/tulca.toml eclipse --corner tt`, schematic). The amplifier output sat at 0.935 V, right under the common source of the pair at 0.948 V. The low-threshold pair puts that node only about 0.5 V above ECLIPSE, while the low-threshold follower onto the column needs about 0.7 V of gate-source voltage at the 6 uA of the column load, with its body at VSS.

Fix: the pair is a pfet_01v8 with its well on its common source. That node now sits at 1.51 V at tt and 1.42 V at ss_cold, the output reaches 1.23 V and 1.08 V, and the column is held 3 to 8 mV under ECLIPSE over the five corners (probe deck of the clamp levels, one dark and one 1 uA line per corner).

## Dark replica

The reset device of the replica was first one 4 um wide low-threshold NMOS at eight times the pixel's current, which gives the pixel's current density. It sat 28 mV below the pixel's reset level at sf_cold and 17 mV above it at ss_hot, because the pixel's 0.5 um device has a narrow-width threshold of its own. Four copies of the pixel's 0.5 um device at twice its current density track within 6 to 29 mV, always below, and the step of ECLIPSE below the dark column now lies between 95 mV (ss_hot) and 107 mV (sf_cold).

## Why an amplifier

A plain low-threshold follower on the column, its gate set so that it holds the column at ECLIPSE with the full column-load current, still carried 606 nA at the dark level and moved the dark bus by 4.5 mV at tt (same probe, amplifier removed and the gate driven during RD). Holding that current under 10 nA would need the gate about 150 mV lower, which takes the same amount off the eclipse margin at every corner, and ss_cold has 49 mV. With the amplifier the follower gate sits within 25 mV of VSS at the dark level and the follower carries under 1 fA at every corner.

## Fixed seeds after adding devices

The new devices sit in tulca_colload, which is expanded first, so every mismatch draw after them moved to another device. The fpn bench at seed 1 moved by 0.85 to 0.92 mV at tt, ss_cold and ff_hot for that reason alone. With the clamp present in both runs and only the follower's source moved off the column, the same seeds moved by 0.0002 mV or less.

## Later change

The ECLIPSE sink of the replica was later made 2.5 um long instead of 2 um, which puts ECLIPSE 73 to 91 mV below the dark column line in the second sample and gives an eclipsed pixel 38 mV above the top of the linear range at fs, 1.7 V, -20 C with passives high instead of 26 mV (`signoff sim crossings/tulca.toml eclipse --corner CORNER`, extracted core). The reason is finding Q1 of the design review.
