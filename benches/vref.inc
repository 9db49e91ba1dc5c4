* REFERENCE FOR THE DAC STRING
* A bank's buffer drives the string tops of all its columns together, so each column sees the
* buffer's output resistance and its decoupling scaled by the column count. Every column then
* draws the same 12 uA through the shared resistance, which puts the whole bank's drop on VREF.
* The buffer is asked for 2 ohm, 10 nF and 40 dB of supply rejection (vrefsupply of VDD's change
* from 1.8 V). vreftied=1 puts VREF on VDD instead, the other mode of the datasheet.
* vvref carries the column's share of the buffer's current, which the buffer draws from VDD.
.param bankcolumns=320 bufferohms=2 bufferdecoupling=10n vrefsupply=0.01
bvref_source vref_buffer 0 v={vref}+{vrefsupply}*(v(VDD)-1.8)
vvref vref_source vref_buffer 0
rvref vref_source VREF {vreftied ? 1e12 : bankcolumns*bufferohms}
cvref VREF 0 {bufferdecoupling/bankcolumns}
rvreftie VDD VREF {vreftied ? 1m : 1e12}
