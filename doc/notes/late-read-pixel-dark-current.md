# Late read set by the pixel's dark current

The late-read row holds the second sample for the last column read of the array. With the sample held 32 us (640 columns in two banks, 320 reads of 100 ns) the cds bench gave COUT -2.47 mV at ff_hot and -1.83 mV at ss_hot on the extracted core, over the 2 mV row.

We probed every node of that run over the hold, from 6.555 us to 37.055 us at ff_hot: PIX fell 3.50 mV, the column line 3.04 mV, VS 2.85 mV, G 2.78 mV and COUT 2.43 mV. G follows VS through CH, so nothing leaks off the hold node. The drift is the pixel integrating its own dark current after its reset, passed on by the follower, the buffer and M. An op point of the pixel's devices at ff, 85 C and 1.26 V on PIX gave 19.8 pA of reverse current in the 25 um2 n+/p-well diode and 1.6 pA in the reset device's source junction, which is 3.5 mV in 30.5 us on 200 fF.

Nothing in the column can hold that back while M follows the pixel through the second sample. A sample switch between the buffer and CH would stop the drift, but its charge injection onto a floating plate of about 70 fF would put about 14 mV per fC on the bus, and its spread would count in full against the FPN.

Fix: the datasheet limits a sequential read on the shared bus to 480 columns in two banks (240 reads, 24 us), and the late-read row holds the sample 24 us. The cds bench then gives -1.82 mV at ff_hot and -1.35 mV at ss_hot. The per-column converter that comes later reads every column at the end of the second sample and removes the limit.
