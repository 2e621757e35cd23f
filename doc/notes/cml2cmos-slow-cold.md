# cml2cmos: output held high slow and cold

At the slow_cold crossing (ss, -40 C, 1.71 V, passives high) cml2cmos gave no clock. Bench
prescaler read the output between 1.695 and 1.727 V at 3.12, 3.20 and 3.28 GHz with the ILFD and
div2_cml locked and dividing (schematic, extracted ILFD, `make crossings` on commit d3ac198), and
bench loop's characterisation stopped with fewer than two output edges. There the standard
devices' thresholds add up to nearly the supply, so the self-biased input inverters run with
little overdrive and amplify div2_cml's 0.31 V swing only to 0.5 V at first_p. The second stage's
keepers, driven rail to rail, then hold the second stage, which is not.

The fix makes the four input inverter devices
low-threshold (nfet_01v8_lvt 0.7/0.15 um, pfet_01v8_lvt 1.4/0.35 um). The prescaler deck with it
swings the clock 1.76 to 1.98 V with a duty error of 3.6 % or less at the four crossings and at
tt, ss and ff, for 0.10 to 0.19 mA. Bench loop with it locks slow and cold, with a count of 32, a
correction of the right sign and a step error of 1.96 % (design note "Loop and prescaler at the
four crossings", sections 5.1 and 5.6).
