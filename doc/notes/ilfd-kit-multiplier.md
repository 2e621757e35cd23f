# ILFD trim bank: kit multiplier ignored

The first trim bank built each bit from unit MIM capacitors with `mult=` and gave a free-running
range of 1.636 to 1.688 GHz at tt, about a quarter of the design. The kit's cap_mim_m3_1 and MOS
subcircuits accept `mult=` but never apply it to the element inside: a probe at tt read 80.6 fF for
one 6.2 um plate with `mult=8` and 645 fF with `m=8`, and a MOS drain current did not change with
`mult=4`. No kit device in the ILFD, divider or converter now carries `mult=`; each bit's
capacitance is set by plate size, and wider devices use `nf=`.
