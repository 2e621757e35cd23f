# Loop bench: preset fit stopped by a flat fine law

At the fast_passives_high crossing (ff, -40 C, 1.89 V, passives high) bench loop stopped in its
preset search with "fitted law does not rise over its range" (schematic, `signoff sim` of
benches/crossings/crossings.toml on commit d3ac198). At band 47 the DCO read 3.18943, 3.19405,
3.19869, 3.20181 and 3.20321 GHz at fine codes 0, 32, 64, 96 and 127. It rises at every probe,
but by 1.4 MHz over the last 31 codes against 4.6 MHz over the first 32. The cubic through the probes
falls by 1.2 kHz a code at code 127, and the fit's check over the whole range stops the search.

No fix is committed: a monotonic fit, or a check over the probed codes alone, changes the preset
search at every corner. The case is listed in signoff/pending under crossings.
