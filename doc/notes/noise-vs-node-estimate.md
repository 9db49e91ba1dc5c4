# Read noise fell on the extracted core

`signoff sim signoff/tulca.toml noise --corner tt` gave a chain term of 366 uV on the extracted core against 492 uV on the schematic, and a read noise of 447 uV against 556 uV.

Cause: the chain term is the noise at VS in the second sample, integrated to 10 GHz, and it is close to kT/C of the node. On the schematic the node held little more than the 20 fF wire estimate cvs (kT/C at 85 C is 492 uV for 20.4 fF). The drawn VS, from pbuf over the azstage region to the bottom plate of CH, has about 37 fF to the supplies and to other quiet nets, so its kT/C is lower.

No change was made. The figure depends on the node's capacitance, which must come from the extraction, and the row is met either way.
