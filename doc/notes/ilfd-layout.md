# ILFD layout

## 1. Floorplan

The cell ilfd of blocks/ilfd.spice is drawn by layout/ilfd.py with klayout.db (`make gds` writes
build/gds/ilfd.gds; `make plots-layout` draws doc/plots/ilfd-layout.png from it). The cell is
87.3 um wide and 82.8 um high, 7224 um² (figure ilfd.area_um2). The op side is drawn at negative
x and mirrored for on, so both tank nodes have the same wiring; the coil stays outside the cell
as the pi model coil_ilfd.

The cell has four regions, listed below from the centre outwards.

| Region | x (um) | Contents, bottom to top |
|---|---|---|
| Centre ladder | -9.6 to 9.6 | tail; cross-coupled pair; trim switches of bits 3, 2, 1, 0; the eight bit buffers and inverters (n-well with its vdd tap); the ten high-sheet poly resistors |
| Channels | 9.6 to 19.8 a side | met3 tracks of trim_p0 to trim_p3 (trim_n on the on side) at 1.6 um pitch with a vss shield track between each two, and of gate_tail (gate_dummy); the met4 trunk of op (on); the drops of the MIM bottom plates |
| Side columns | 19.8 to 43.6 a side | ct decoupler (op side) or the dummy gate load (on side); two rows of fixed MOS capacitor |
| Over the side columns | 19.4 to 37.8 a side | MIMs on met3, capm and met4: trim bit 3, bit 2, injection (dummy on the on side), bit 1, bit 0 |

Each region is a ladder of p-tap bars with a bar between every two device rows; the three ladders
share their bottom bar, which carries the vss label. vss is the only net that taps the substrate;
the buffers' pfets sit in one n-well tapped to vdd. The pair is interdigitated in units of two
fingers around a drain, op and on units alternating (ABAB ABAB), with every source on the tail;
the gates of the op-drain fingers (net on) leave upwards and those of the on-drain fingers (net op)
downwards, each to its own side. The trim switches alternate trim_p and trim_n strips. The op/on
trunk on met4 joins the pair's drain rail, the other half's gate bar, the fixed capacitor's gate
strap and the top plates of the four trim MIMs.

## 2. Devices as drawn

The devices are drawn as listed below; LVS merges the fingers and rows of each.

| Device | Drawn | Note |
|---|---|---|
| xm_pair_p, xm_pair_n | 8 fingers of 6 um each, l 0.15, nfet_01v8_lvt, one row of 16 | interdigitated, sources shared |
| xm_tail | 14 fingers of 5 um, l 0.5 | drain rail to the pair's sources on met3 |
| xm_dummy | 12 fingers of 5 um, l 0.5 | bottom of the on-side column |
| xm_cap_p, xm_cap_n | 50 fingers of 18.45 um, l 0.5, two rows of 25 | gate contacted at both ends |
| xm_decap_ct | 10 fingers of 10 um, l 2, two rows of 5 | bottom of the op-side column |
| xm_switch3 to 0 | 16, 8, 4, 2 fingers of 6 um, l 0.15, nfet_01v8_lvt | |
| xc_trim_p/n3 to 0 | squares of 18.38, 12.915, 9.17, 6.485 um | |
| xc_inj, xc_dummy | squares of 10.6 um | |
| xr_trim, xr_bias, xr_dummy | res_high_po_0p35, straight, l 21 and 10 um | one rpm over the row |
| xm_buf, xm_inv | 0.42 and 0.84 um, l 0.15 | one row of eight inverters |

## 3. Schematic edits for the layout

The schematic keeps its ports and devices; the changes below come from the layout.

| Item | Before | After | Reason |
|---|---|---|---|
| cw_op to cw_trim_n0 | 21 wire-load estimates | removed | the extraction gives the wiring |
| xm_cap_p, xm_cap_n | w 977, nf 98 | w 922.5, nf 50 | fingers twice as long, contacted at both ends: the same gate resistance with half the devices in Magic's netlist; smaller by the wiring that the extraction adds (section 5) |
| xc_trim_p/n3 to 0 | sides 17.977, 12.617, 8.85, 6.222 um | 2.2, 2.4, 3.6 and 4.2 % larger | the extracted trim nodes narrow the range and cut the small bits' weights most (section 5) |

## 4. What DRC and LVS found on the way

The checks below failed while the cell was built up; each was fixed in the script.

| Check | Found | Cause | Fix |
|---|---|---|---|
| licon.2, mcon.2, ct.1_b | overlapping and too close contacts in the tap rings | the sides of each ring were drawn over the bars, with their own contact arrays, and one side had a negative length at the top bar | sides only between bars; contacts inset 0.12 (licon) and 0.1 um (mcon), so that abutting strips keep the spacing |
| m3.2 | 29 (KLayout) and 226 (Magic) met3 spacing errors in the channels | 0.5 um via pads on 0.4 um tracks at 0.7 um pitch | wider track pitch; trunk and MIM drops moved out, still 1.34 um from every capm (capm.11) |
| via2.2 | one via2 spacing error at the bit 2 MIM's drop, on side only | the drop at 29.5 um landed 0.4 um from the via2 of the trim_n2 rail; same net, so LVS was clean | drop at 31.2 um |
| lvs | ideal elements in the schematic | the cw_* wire-load estimates | removed |
| via3.1, via3.2 | 0.195 um via3 cuts after the MIMs grew | a cut array centred on a 2.5 nm position, each edge rounded apart | the array's origin is snapped to the 5 nm grid |

LVS matched from the first extraction: 47 devices and 12 ports.

## 5. Results

The figures below come from `signoff run signoff/ilfd.toml --only drc,lvs,pex,faults` on the
final cell and from Magic's netlist of it (`signoff extract`, before the fingers are merged).

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS | 47 devices and 12 ports match |
| Area, ilfd.area_um2 | 7224 um² |
| Wiring capacitance, ilfd.wiring_fF | 784.1 fF |
| op: extracted wiring, against the 20 fF estimate | 201.5 fF: 114.1 to vss, 63.9 to the four trim_p nodes, 12.0 to tail, 6.5 to gate_tail, 3.2 to on |
| on: extracted wiring, against the 20 fF estimate | 200.5 fF: 114.4 to vss, 64.0 to the four trim_n nodes, 11.2 to tail, 6.1 to gate_dummy, 3.2 to op |
| trim_p3 to trim_p0 wiring (2 fF estimates) | 92.6, 58.5, 39.5, 24.9 fF; 19.9 fF of trim_p3's lies across its switch to trim_n3 |
| Largest coupling between two trim nodes of one side | 2.2 fF (6.7 fF before the shield tracks) |
| gate_tail, gate_dummy wiring (R13) | 43.1 and 40.9 fF |
| Devices in Magic's netlist | 218 (47 in the schematic, which uses nf) |

The extracted wiring on op and on is ten times the estimate. In a trial on the first drawing,
leaving the met1 off the fixed capacitor's source and drain strips removed 25 of the 121 fF to
vss (kept: the met1 carries the channel current); the rest is not broken down further. The
coupling from op to each trim node grows with the plate's area, about 0.07 fF/um² in a fit over
the four plates, which points to met4 over met3 inside each MIM, reported beside the MIM device.

The trim law was measured with two scratch decks run by `signoff sim` on the ilfd bench's circuit
(the ILFD with coil, divider and loads, driven as that bench drives it): the free-running input
frequency (twice the output, 16 cycles from 15 ns) at codes 0 and 15, and at every code at ss.
The reference is the schematic before this work, with its wire estimates.

| Cell | tt, codes 0 and 15 (GHz) | ss (GHz) | ff (GHz) | Largest step at ss |
|---|---|---|---|---|
| Reference schematic | 3.0055, 3.3784 | 2.9729, 3.3937 | 3.0374, 3.3654 | 0.986 % |
| Extracted, first drawing (w 977, schematic plates) | 2.9571, 3.2930 (ilfd bench deck) | | | |
| Extracted, w 920 | 3.0245, 3.3872 | 2.9897, 3.3994 | 3.0583, 3.3767 | |
| Extracted, w 926, plates 2 % larger | 3.0027, 3.3758 | 2.9672, 3.3881 | 3.0374, 3.3654 | 1.089 % |
| Extracted, shield tracks, w 915.25, plates 2.2 to 4.2 % larger | 3.0113, 3.3841 | 2.9748, 3.3959 | 3.0469, 3.3740 | 0.994 % |
| Extracted, final: as above with w 922.5 | 3.0025, 3.3715 | 2.9664, 3.3834 | 3.0377, 3.3615 | 0.987 % |

The first extraction lost the top of the 3.04 to 3.36 GHz plan at tt. A smaller fixed capacitor
alone brought the top back but left the range too narrow at ff (low end above 3.04 GHz); larger
plates restored the range, but the steps at ss then reached 1.089 %, because 5 to 7 fF between
neighbouring trim tracks made each bit's step depend on the others' states (the fit of the 16
frequencies to four binary weights left 6.2 fF, against 0.3 fF on the schematic). With vss shield
tracks between the trim tracks that residue is 1.4 fF, and the plates were sized to the
schematic's weights at ss; the fixed capacitor was then set so that ff reaches 3.04 GHz. The final
cell covers 3.04 to 3.36 GHz at tt, ss and ff, with 0.08 % to spare at the low end and 0.04 % at
the top at ff (the schematic had 0.09 and 0.16 %), and its steps at ss are 0.753 to 0.987 %. The
steps at tt and ff were measured on the cell before the last change of w: at most 0.940 and
0.880 %.

## 6. Open points

- The C-only extraction leaves out the fixed capacitor's gate resistance: at 48 Ohm/sq a finger
  of 18.45 um contacted at both ends is about 0.15 kOhm, which alone limits that capacitor's Q to
  about 9 at 1.6 GHz (an estimate, not simulated); the schematic's 10 um fingers contacted at one
  end gave about 8. The tank Q in the benches is therefore optimistic; shorter fingers trade it
  against devices in Magic's netlist.
- The ilfd bench's whole deck on Magic's netlist of the first drawing (318 devices) did not finish
  in 30 minutes at tt; a run of the same deck on the schematic in this tree took 7 minutes. The
  benches now simulate the netlist with the fingers merged (make extracted).
- The largest step at ss is 0.987 % against the 1.0 % plan, and ff keeps only 0.04 % above
  3.36 GHz at code 15: the trim plan has as little room on the extracted cell as on the schematic.

## 7. Layout fault

tests/faults/layout-trim-track-shared.patch gives bit 1's trim track the x of bit 2's in the
channel table, so the two tracks lie on each other: trim_p1 joins trim_p2 and trim_n1 joins
trim_n2. DRC passes; LVS fails with 29 nets against 31 and two MIMs merged. It is the [[fault]] of
signoff/ilfd.toml (build `make gds`, fails lvs), and `signoff run signoff/ilfd.toml --only faults`
catches it.
