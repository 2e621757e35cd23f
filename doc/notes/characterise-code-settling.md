# Characterisation: code changes settle slower than a window

The first characterisation runs at tt changed codes between probe windows of one transient and
measured 1 to 2.5 ns later, and wrote a DCO table that was not monotonic: band 0 read 3.16 GHz at
fine 127 and 2.98 GHz at fine 64, band 36 read 3.28 GHz at fine 127, and band 48 ran slower at
fine 64 than at fine 0.

The frequency over the whole run, in 2-cycle steps, showed four causes:

| Change | Effect | Cause | Wait now |
|---|---|---|---|
| DCO band | up to 4 ns to the new frequency, with an overshoot of up to 150 MHz when the upper bits switch | the bank's bit buffers and bias resistors | 5 ns |
| slip_div2 enable | off: the DCO rises 1.7 MHz within 2 ns; on: it falls back with a 5 to 6 ns time constant | not traced further | 5 ns off, 18 ns on, and the shift taken from enabled to disabled |
| ILFD trim (in the ILFD run) | code 8 read 3.237 GHz between 3.161 and 3.211 GHz after 3 ns at tt; code 10 read above code 11 after 8 ns at ss | a switching bit's floating plates settle through 22 kOhm, about 15 ns for the MSB's 0.66 pF at tt | 3, 5, 12 or 20 ns by the largest bit switched, codes in Gray order |
| ILFD trim (in the DCO run) | the ILFD ran at up to 3.45 GHz for 10 ns and pulled the DCO; at ss it had not followed again 20 ns after a move of 4 codes | as above, and the ILFD then pulls in again | the bit's wait and 5 ns, with bands in rising order so that moves are small |

A fixed ILFD trim had a further effect: at the low and high bands the ILFD was off lock, beat
with the DCO and moved it by up to 10 MHz within a window. The trim now follows the DCO as the
logic's band map does (design note "Block characterisation for the loop model", section 2).

Two of these are the circuit's, not the bench's, and matter to the loop: a trim move disturbs the
ILFD, and so the DCO, for 10 to 20 ns, and switching slip_div2 on moves the DCO back with a tail
of several ns. The loop model switches both at once.
