# ILFD trim: top step at ss against range at ff

With binary repeated 6.2 um MIM units and MOS fixed capacitance, the ilfd bench gave a top trim
step of 1.02 % at ss while the range at ff ended at 3.040 GHz, so no uniform scaling of the bank met
both the 1.0 % step and the 3.04 to 3.36 GHz range. The trim capacitance follows the MIM corner
(+15 % at ss, -14 % at ff for a 6.2 um plate, whose edge term adds 3 % to the area term), so the
LSB's share of the tank differs by 1.38 between ss and ff. The bank now uses one plate a bit a side,
whose larger plates spread less, with effective weights of 1 : 2.04 : 4.15 : 8.41 chosen so that
every step at ss stays under 1 %. The ilfd bench gives a largest step of 0.99 % at ss and a range of
3.038 to 3.366 GHz at ff; both margins are under 0.1 %.
