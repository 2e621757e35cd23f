# ILFD start-up at ss with every trim switch on

With a 20 um cross-coupled pair and a 6 um LSB switch, the ILFD at ss and code 0 reached only
45 mV differential after 30 ns. The LVT switch measured 740 ohm um of on-resistance at tt and
1130 ohm um at ss, about three times the hand estimate, so the all-on bank lowered the tank Q
while the narrow pair ran at 0.28 V overdrive with little gm. The pair was widened to 48 um and
every switch doubled (LSB 12 um). The ILFD now oscillates at every trim code at ss, where the
ilfd bench measures its free-running frequency within 15 ns of the start-up kick.
