# TUBIL datasheet

## 1. Design

TUBIL is 3.2 GHz clock-synthesis IP for SKY130 at 1.8 V. A bang-bang digital PLL locks an LC DCO
to 32 times a reference of 97.5 to 102.5 MHz, so the output spans 3.12 to 3.28 GHz. The DCO
drives a tail-injected LC injection-locked divide-by-2 (ILFD) as the first prescaler, followed by
a CML divide-by-2 and a TSPC divide-by-8. A StrongARM detector compares the divided clock with
the reference, and the logic, clocked by the reference, sets the DCO's 6-bit band code and,
through a first-order delta-sigma modulator, its 7-bit fine code. A beat checker compares a
static CML divide-by-2 of the DCO with the ILFD's output, so an ILFD that has slipped shows as a
beat and raises the slip flag. A CML buffer drives the output pair.

The loop and its checker are connected as shown below.

```
 ref ──┬──────────────► bbpd (StrongARM + SR) ──early──┐
       │                      ▲ div/divb               ▼
       │  div8_tspc ◄ cml2cmos ◄ div2_cml ◄ ilfd ◄─inj── DCO ──► outbuf ──► clk_out±
       │     └─state[2:0]──► logic      │     trim▲  ▲ band[5:0], vtune ◄ dco_dac ◄ fine[6:0]
       │                 slip_xor ◄─────┘         │  │
       │                    ▲ slip_div2 ◄── DCO   │  │
       │        slip_filter ▼                     │  │
       └─► slip_comp (clocked by ref, hysteresis) ──slip──► logic: sequencer, PI filter, ΔΣ, lock, monitor
 bias (constant gm) ──► vbn/vbp to every tail and mirror
```

Each analog block is one hand-written SPICE subcircuit on the kit's devices. The blocks are
listed below with their main devices.

| Block | Circuit |
|---|---|
| bias | constant-gm core with a res_high_po resistor, 100 µA unit current at tt, gates vbn and vbp for every tail and mirror |
| dco_core | cross-coupled nfet_01v8_lvt pair (70 µm a side) fed through the coil's centre tap by a pfet_01v8 tail of 40 units (4.0 mA), with an RC filter (0.5 MΩ, 8 pF) before the tail's gate and fixed MOS capacitors on the tank |
| dco_bank | 6-bit band bank of identical MIM unit cells (10 fF a side) with NMOS switches, bit k made of 2^k units |
| dco_dac | 7-bit R-2R ladder of res_high_po, 0 to 0.28 vdd on vtune, which tunes the MOS fine varactors in dco_core |
| coil_dco, coil_ilfd | pi models of the coils (2.5 nH and 4 nH differential, Q 10 to 12), outside the IP's cells |
| ilfd | cross-coupled nfet_01v8_lvt pair with a 14-unit tail, injection from tp into the tail's gate through a MIM capacitor, a matched dummy load on tn, and a 4-bit MIM trim |
| div2_cml | static CML divide-by-2, 1.2 mA |
| cml2cmos | self-biased inverters, AC coupled, from CML to CMOS levels, with low-threshold input inverters that keep their gain slow and cold |
| div8_tspc | TSPC divide-by-8 with a Gray-coded state (000 001 011 010 110 111 101 100) |
| bbpd | StrongARM latch and SR latch, clocked by the reference, with a switch that joins the latch's sources while the clock is high |
| slip_div2 | static CML divide-by-2 of the DCO with a CML buffer, with an enable |
| slip_xor | Gilbert-cell XOR of slip_div2's output and the ILFD's output, 0.6 mA, with an enable |
| slip_filter | RC low-pass filter, corner 40 to 80 MHz |
| slip_comp | StrongARM comparator clocked by the reference, with 10 to 15 mV of hysteresis from its last decision, with an enable |
| outbuf | CML buffer, 25 units (2.5 mA), into 100 fF a side |

The logic (tubil_ctrl, synthesisable SystemVerilog) holds the start-up sequencer, the PI filter
with its acquisition and tracking gears, the delta-sigma modulator, lock and loss-of-lock
detection, the register block and the monitor. The same logic is Verilated into the C++17 loop
model and into the ngspice decks through d_cosim.

## 2. Pins

### 2.1 IP pins

The IP's pins are listed below. The analog pins are those of the top level tubil_top, and the
register port and the status outputs are those of the logic.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.8 V ±5 %, ground | supply of every block and of the logic |
| ref | input | CMOS | reference clock of 97.5 to 102.5 MHz for the logic, bbpd and slip_comp |
| rst_n | input | CMOS | asynchronous reset of the logic, active low |
| clk_outp, clk_outn | output | CML | output clock at 32 times the reference, 0.90 V pp differential into 100 fF a side at tt |
| lock | output | CMOS, ref domain | high in TRACK while the loop is locked |
| slip_flag | output | CMOS, ref domain | set when slip watch sees a slip, and held until the next entry to TRACK |
| gear | output | CMOS, ref domain | 1 in the tracking gear |
| state[2:0] | output | CMOS, ref domain | sequencer state (section 4) |
| reg_sel, reg_write | input | CMOS, ref domain | register select and write strobe |
| reg_addr[5:0] | input | CMOS, ref domain | register address |
| reg_wdata[15:0] | input | CMOS, ref domain | write data |
| reg_rdata[15:0] | output | CMOS, ref domain | read data from a register loaded at the falling edge of ref (section 3) |

In the transistor top level (blocks/top/tubil_top.spice) the register port is written by the
logic's d_cosim wrapper from deck parameters (preset codes, preset start and gear override), and
slip_flag, gear and state are internal nets.

### 2.2 Internal signals

The logic drives and reads the analog blocks through the signals below.

| Signal | From | To | Function |
|---|---|---|---|
| band[5:0] (b5 to b0) | logic | dco_bank | band code, boost included |
| fine[6:0] (d6 to d0) | logic | dco_dac | fine code after the delta-sigma modulator |
| ilfd[3:0] (t3 to t0) | logic | ilfd | trim code |
| div_rst_n | logic | div8_tspc | divider reset, active low |
| en_bias, en_dco | logic | bias, dco_core | enables, high from reset on |
| en_slip_div2 | logic | slip_div2 | slip_div2 enable (section 4) |
| en_checker | logic | slip_xor, slip_comp, transition counter | checker enable (section 4.4) |
| early | bbpd | logic | 1 when the divided clock is early |
| div, state[2:0] | div8_tspc | logic | divided clock and its Gray state |
| slip | slip_comp | logic | comparator decision, held between reference edges |

With en_checker low, slip_xor's tail and bias divider and slip_comp's clock stop, and slip_comp's
output rests low. The checker then draws 7.6 nA at tt against 0.595 mA when on (checker bench,
schematic, design note "Slip checker: enable of slip_xor and slip_comp").

### 2.3 Block ports

Each block's ports follow vdd and vss in the order below.

| Block | Ports after vdd vss |
|---|---|
| bias | en vbn vbp |
| dco_core | tp tn ct vbp vtune en |
| dco_bank | tp tn b5 b4 b3 b2 b1 b0 |
| dco_dac | d6 d5 d4 d3 d2 d1 d0 vtune |
| coil_dco, coil_ilfd | a b ct |
| ilfd | inj dummy op on ct vbn t3 t2 t1 t0 |
| div2_cml | ip in op on vbn |
| cml2cmos | ip in out |
| div8_tspc | clk rst_n div divb state2 state1 state0 |
| bbpd | clk ip in early |
| slip_div2 | en ip in op on vbn |
| slip_xor | en ap an bp bn op on vbn |
| slip_filter | ip in op on |
| slip_comp | en clk ip in out |
| outbuf | ip in op on vbn |

The ILFD's inj port takes tp and its dummy port takes tn, so the two tank sides carry equal loads.
dco_assembly (blocks/top/) joins dco_core, dco_bank, dco_dac and coil_dco.

## 3. Registers

The host drives reg_sel, reg_write, reg_addr and reg_wdata from a rising edge of ref and holds them
for the cycle. The register block takes a write (reg_sel and reg_write high) at the falling edge
in the middle of that cycle, and the logic acts on it at the next falling edge, a whole cycle
later. A read-data register loads the addressed register at every falling edge, and 0 while
reg_sel is low or at an unused address, so the host takes the data at the next rising edge.
Writes to read-only registers are ignored. The timing of one write and one read, each driven from
rising edge n, is listed below as the host sees it.

| Event | Edge | What happens |
|---|---|---|
| write or read driven | rising edge n | address, data and strobes from the host's flip-flops |
| write taken | falling edge n | the register holds the new value; a start, preset start or one-shot start becomes a request |
| write acted on | falling edge n + 1 | the sequencer and the loop use the new value or request: BIAS entered, presets loaded, MEASURE entered, threshold, enable and mode in force; the gear override is copied for the loop, which decides in that gear from falling edge n + 2 |
| divider released by a preset start | rising edge n + 1 | half a cycle before the presets load |
| read data loaded | falling edge n | the addressed register as it stood before that edge |
| read data taken | rising edge n + 1 | reg_rdata stays until falling edge n + 1 |

A read driven in the cycle after a write (from rising edge n + 1) returns the written value. Reads
may follow one another every cycle. During a write, reg_rdata loads the addressed register's old
value. The registers are listed below.

| Address | Name | Access | Field | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | read/write | [0] start | 0 | Write 1 to calibrate again from BIAS. Reads 0. |
| | | | [1] preset start | 0 | Write 1 to load the preset codes and enter ACQUIRE. Wins over start in one write. Reads 0. |
| | | | [2] slip_div2 enable | 1 | slip_div2 outside calibration, applied on entry to the second ACQUIRE. |
| | | | [4:3] monitor mode | 0 | 0 slip watch, 1 continuous reading, 2 one-shot count, 3 acts as 0 (section 4.4). Applied on entry to the second ACQUIRE. |
| | | | [6:5] gear override | 0 | 0 automatic, 1 acquisition gear held, 2 tracking gear held. 3 acts as 0. |
| | | | [7] one-shot start | 0 | Write 1 together with mode 2 to start a one-shot count at the code in MEASURE_CODE. Acts only in the second ACQUIRE and in TRACK, and a start or preset start in the same write wins. Reads 0. |
| 0x01 | STATUS | read | [2:0] state | 0 | sequencer state (section 4) |
| | | | [3] lock | 0 | as the lock pin |
| | | | [4] fail | 0 | 1 in FAIL |
| | | | [5] slip flag | 0 | as the slip_flag pin |
| | | | [7:6] tries | 0 | failed tries since the last lock |
| | | | [8] gear | 0 | 1 in the tracking gear |
| | | | [9] second | 0 | 1 in the ACQUIRE after CENTRE, in TRACK and in MEASURE |
| | | | [10] one-shot done | 0 | 1 when a one-shot count has ended, cleared on entry to MEASURE |
| 0x02 | PRESET_BAND | read/write | [5:0] | 32 | band code of a preset start |
| 0x03 | PRESET_FINE | read/write | [6:0] | 64 | fine code of a preset start |
| 0x04 | PRESET_ILFD | read/write | [3:0] | 8 | ILFD trim code of a preset start |
| 0x05 | BAND | read | [5:0] | 32 | band code applied, boost included, the forced code in MEASURE |
| 0x06 | FINE | read | [6:0] | 64 | fine code applied, the forced code in MEASURE |
| 0x07 | ILFD | read | [3:0] | 7 | ILFD trim code applied, the forced band's map entry in MEASURE |
| 0x08 | SLIP_THRESHOLD | read/write | [7:0] | 16 | transitions that a 128-cycle window may hold and pass |
| 0x09 | MONITOR_COUNT | read | [15:0] | 0 | eighths of a divided cycle over 4096 reference cycles: each window's count, or in mode 2 after calibration the last one-shot count. Reads 0 from reset until the first window after the divider's release has ended, and holds the last reading through a hold of the divider (validity: windows start at the divider's release, no valid bit) |
| 0x0A | SLIP_COUNT | read | [7:0] | 0 | checker transitions in the last completed 128-cycle window |
| 0x0B | CENTRE | read | [3:0] kept | 0 | ILFD code kept by centring |
| | | | [7:4] low | 0 | lowest passing code of the run |
| | | | [11:8] high | 0 | highest passing code of the run |
| | | | [15:12] map | 0 | map's code, where the sweep began |
| 0x0C | MEASURE_CODE | read/write | [5:0] band | 32 | band code of a one-shot count, copied when the count starts |
| | | | [12:6] fine | 64 | fine code of a one-shot count, copied when the count starts |

The DCO frequency is read from MONITOR_COUNT as count × f_ref / 1024, so a loop locked at
32 times the reference reads 32768. MONITOR_COUNT is updated at the end of every 4096-cycle
window in modes 0, 1 and 3, and holds the last one-shot count in mode 2.

The monitor's windows start at the divider's release, not at reset (design review R27). The first
window starts at the fourth falling edge that finds the divider released, once the count's
crossing shows the running divider, and each later window starts where the last ended. While
the divider is held (BIAS, after reset or after a start write) no window runs, and a window cut
by a hold publishes nothing. From reset MONITOR_COUNT therefore reads 0 until 4099 cycles after
the divider's release (about 57 µs after reset at 100 MHz, through band search and the first
ACQUIRE), and after a start write it holds the last reading until one whole window after the new
release. A nonzero MONITOR_COUNT is always a whole window's count (or a one-shot count). In the
logic bench the first reading after reset lay within 0.0026 % of the DCO's mean frequency over its
window at tt, ss and ff and at 97.5, 100 and 102.5 MHz (case monitor_first, design note "Logic:
monitor modes and the MEASURE state", section 8, which names the run).

## 4. Operating sequence

### 4.1 Calibration from reset

From reset the sequencer walks the states below without any register write. Every state change
takes place on a falling edge of the reference, and the counts are in reference cycles.

| State | Code | Action | Leaves when |
|---|---|---|---|
| BIAS | 0 | Band 32, fine 64 and the band's map entry as ILFD code. The divider is held in reset, and the bias, DCO, slip_div2 and checker are on. | After 1600 cycles (16 µs at 100 MHz), to BAND with the divider released. |
| BAND | 1 | Loop open at fine 64. Six probes of a binary search over the band bits are followed by a seventh probe of the untested neighbour. Each probe waits 8 cycles and counts eighths of a divided cycle over 512 cycles against 4096 (244 ppm a count). | After the seventh probe, to ACQUIRE with the band nearer the target. A chosen band more than 128 counts (3.1 %) from the target is a failed try. |
| ACQUIRE | 2 | Acquisition gear, band boost, fine-rail hop and lock test. | Lock, to CENTRE. A band rail or 2048 cycles without lock is a failed try. |
| CENTRE | 3 | Loop closed in the tracking gear. The ILFD code is swept from the map's code upward, then downward. Each code waits 32 cycles, counts checker transitions over 128 cycles and passes at or below SLIP_THRESHOLD. | Both ends of the passing run found, to the second ACQUIRE with the middle of the run kept. A failing map's code is a failed try. |
| ACQUIRE (second) | 2 | As the first ACQUIRE, with STATUS.second set. The slip_div2 enable and the monitor mode apply from its entry. | Lock, to TRACK. A band rail or 2048 cycles without lock is a failed try. |
| TRACK | 4 | Tracking gear with slip watch. The lock output is high while the loop is locked. | A slip flag, a band rail or 2048 cycles without lock, to BAND. |
| FAIL | 5 | Entered on the third failed try. Codes are held and STATUS.fail is set. | CONTROL start, CONTROL preset start or reset. |
| MEASURE | 6 | One-shot count at a forced code (section 4.5), entered from the second ACQUIRE or TRACK by a register write only. | After 4128 cycles, to the second ACQUIRE with the kept codes. |

A failed try adds one to the try count and returns to BAND. The third goes to FAIL, and the try
count clears at every lock. The ILFD map gives each band the trim code whose free-running
frequency, doubled, lies nearest the band's mid-fine frequency at tt. Centring keeps the middle of
the run of passing codes that holds the map's code, and with an even number of passing codes the
one of the two middle codes nearer the map's code. A pass beyond a failing code is never counted.
The slip_div2 enable and the checker stay on from BIAS to the end of CENTRE whatever the
registers hold, because switching slip_div2 moves the DCO by about 1.7 MHz and centring needs the
checker.

In the model a cold start took 83.4 to 88.3 µs to lock at 10 ppm over 2 µs (row cold_start,
section 5.4).

### 4.2 Loop rules

The loop's rules in each gear are listed below.

| Rule | Setting |
|---|---|
| Loop delay | early is taken on the falling edge of the reference, half a cycle after the detector's decision |
| Acquisition gear | Kp 1 LSB and Ki 1/4 LSB of the fine code, with a proportional boost of 8 LSB and the integrator held during a run longer than 16 |
| Tracking gear | Kp 1/8 LSB, Ki 1/128 LSB, with a dither of 0 to 1 LSB into the delta-sigma quantiser |
| Lock | a window of 256 decisions with no run of more than 8 equal decisions (128 after a loss of lock) |
| Gear handover | every change into the tracking gear (lock, a released override, a forced tracking gear) waits for a whole lock window with no run of more than 8, then loads the integrator with the mean fine code of the 64 decisions before the window's last |
| Loss of lock | in TRACK a run of 32 equal decisions (63 in the first 128 decisions after a change into the tracking gear) drops lock and returns to the acquisition gear with every code kept |
| Band boost | in the acquisition gear while unlocked, one band code toward the run's sign beyond a run of 32 and two beyond 40, with the kept band restored at the first reversal |
| Fine-rail hop | in ACQUIRE and in TRACK's acquisition gear, an integrator code below 16 or above 111 moves the kept band one code toward that rail and returns the fine code to 64 |
| Band rail | a hop beyond band 0 or 63 is a failed try in ACQUIRE and returns TRACK to BAND |

### 4.3 Register-driven operation

A CONTROL start write enters BIAS from any state. A CONTROL preset start write, from any state,
loads PRESET_BAND, PRESET_FINE and PRESET_ILFD and enters the second ACQUIRE, skipping BIAS, BAND
and CENTRE. For a write driven from rising edge n, the divider is released at rising edge n + 1
and the codes load at falling edge n + 1 (section 3), so the loop takes its first decision at
rising edge n + 2, one rising edge after the release.

The gear override holds the acquisition or the tracking gear in every state, while lock
detection and the sequence run as in automatic mode. A forced tracking gear, and a release of a
held acquisition gear in TRACK, change gear through the handover of section 4.2; a preset start
with the tracking gear forced starts in it. A write of the slip_div2 enable in the second
ACQUIRE or in TRACK re-enters the second ACQUIRE with every code kept, because the enable moves
the DCO. A monitor mode write in the second ACQUIRE or in TRACK applies at the next falling edge.

### 4.4 Monitor modes

The monitor mode (CONTROL[4:3]) is applied on entry to the second ACQUIRE. From BAND to the end
of CENTRE the whole checker (slip_div2, slip_xor, slip_comp and the transition counter) is on
whatever the mode, because centring needs it. The modes then behave as listed below.

| Mode | Name | en_checker | Slip flag | MONITOR_COUNT |
|---|---|---|---|---|
| 0 | slip watch (reset) | 1 | in TRACK, a 128-cycle window above SLIP_THRESHOLD sets it and returns to BAND | each 4096-cycle window |
| 1 | continuous reading | 0 | never raised | each 4096-cycle window |
| 2 | one-shot count | 0 | never raised | the last one-shot count, held between counts |
| 3 | as mode 0 | 1 | as mode 0 | each 4096-cycle window |

TRACK's loss-of-lock test, its band rail and its acquisition time-out act in every mode. Note that
in modes 1 and 2 a slipped ILFD is not flagged: the divided clock then loses about 2 % of its
cycles while TRACK can stay locked, and only mode 1's reading shows it.

### 4.5 One-shot count

A CONTROL write of mode 2 with bit 7 set, in the second ACQUIRE or in TRACK, enters MEASURE
(state 6) at the next falling edge. MEASURE sends the band and fine codes of MEASURE_CODE and the
forced band's entry of the band search's ILFD map to the blocks through a select after the loop's
registers, clears STATUS bit 10, waits 32 cycles for the bank, the DAC and the ILFD to settle, and
counts eighths of a divided cycle over 4096 cycles. The loop takes no decision in MEASURE, so its
integrator, codes, gear, lock counts, try count and time-outs stand as they were. At the end the
count is written to MONITOR_COUNT, STATUS bit 10 is set, and the second ACQUIRE is entered with
the loop's own codes back on the outputs, so TRACK follows on lock. The whole count takes 4128
cycles (41.3 µs at 100 MHz).

## 5. Electrical characteristics

### 5.1 Operating conditions

The IP is specified over the conditions below.

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V (1.8 V ±5 %) |
| Junction temperature | −40 to 125 °C |
| Reference frequency | 97.5 to 102.5 MHz, nominally 100 MHz |
| Division ratio | 32 (ILFD ÷2, CML ÷2, TSPC ÷8) |
| Output frequency | 3.12 to 3.28 GHz |
| Coils | pi models outside the IP's cells, Q 10 to 12 |

### 5.2 Corners and runs

Every figure in this section comes from one clean-clone CI run of commit 83f1398 (`.ci/run`,
SIGNOFF PASS for signoff/ilfd.toml, SIGNOFF FAIL for signoff/tubil.toml), except where a table names a design run. The commits after 83f1398 changed only the
documents, the pending list and, in 9fb9f89, the flow's fanout margin (section 5.7). The corners are listed below.

| Corner | Process | Supply | Temperature | Resistors, capacitors | Coil Q |
|---|---|---:|---:|---|---:|
| tt | tt | 1.80 V | 27 °C | typical | 11 |
| ss | ss | 1.71 V | 125 °C | high | 10 |
| ff | ff | 1.89 V | −40 °C | low | 12 |

Each figure is marked model, schematic or extracted. A schematic figure simulates every block's
schematic with the drawn ILFD's extraction in its place (fingers merged), and an extracted figure
judges the drawn ILFD itself. A limit is the specification's. The margin is the limit less the
figure for a maximum and the figure less the limit for a minimum, in the row's unit, so a positive
margin is met. An empty ss or ff cell belongs to a row that is judged at tt alone.

### 5.3 DCO and ILFD

Bench dco judges the DCO's band plan, and bench ilfd judges the drawn ILFD's locking range after
centring at 3.12, 3.20 and 3.28 GHz. The rows of the clean-clone CI run of 83f1398 are listed
below.

| Row | Limit | tt | ss | ff | Margin tt | Margin ss | Margin ff | Kind, bench |
|---|---|---:|---:|---:|---:|---:|---:|---|
| dco_low, lowest frequency (GHz) | at most 3.12 | 2.976 | 2.898 | 3.044 | 0.144 | 0.222 | 0.076 | schematic, bench dco |
| dco_high, highest frequency (GHz) | at least 3.28 | 3.340 | 3.346 | 3.337 | 0.060 | 0.066 | 0.057 | schematic, bench dco |
| dco_overlap, least band overlap (steps) | at least 0.25 | 1.75 | 1.07 | 2.41 | 1.50 | 0.82 | 2.16 | schematic, bench dco |
| dco_overlap_mismatch, worst of 5 samples (steps) | at least 0.25 | 1.71 | | | 1.46 | | | schematic, bench dco |
| ilfd_range, least locking side (%) | at least 1.5 | 3.14 | 2.83 | 3.10 | 1.64 | 1.33 | 1.60 | extracted, bench ilfd of signoff/ilfd.toml |
| ilfd_range, least locking side (%) | at least 1.5 | 3.14 | 2.83 | 3.10 | 1.64 | 1.33 | 1.60 | extracted ILFD, schematic DCO, bench ilfd of signoff/tubil.toml |
| ilfd_estimate, two-term estimate against the transient (%), stretch | at most 20 | 27.7 | 44.1 | 24.9 | −7.7 | −24.1 | −4.9 | model against extracted, bench ilfd |

The five mismatch samples of dco_overlap_mismatch gave 1.75, 1.72, 1.77, 1.71 and 1.71 band
steps. The two configurations' ilfd_range runs gave the same figures to every printed digit
(3.13967, 2.82654 and 3.10305 %). The stretch row ilfd_estimate is not met and gates nothing. The
estimate follows Metaxas et al., "Nonlinear Analysis of Differential LC Oscillators and Injection
Locked Frequency Dividers", section III, whose tail current scales one fixed pair curve and cannot
show the curve widening with its current (design note "ILFD bench: harmonic-balance estimate wider
than the transient"). The drawn ILFD passed DRC with no violation and LVS with 47 devices and
12 ports matched in the same run.

Bench dco also prints the DCO's fine range and its largest fine step, which the plan bounds but no
row judges. They are listed below.

| Figure | Plan | tt | ss | ff | Kind, bench |
|---|---|---:|---:|---:|---|
| Fine range of the least band, in the larger band step next to it (steps) | at least 2 | 2.71 | 2.04 | 3.36 | schematic, bench dco |
| Band that sets it | | 31 | 55 | 31 | schematic, bench dco |
| Fine range in the largest band step of the whole range (steps) | | 2.06 | 1.47 | 2.73 | schematic, bench dco |
| Largest of the sampled fine steps (kHz) | at most 190 | 160.5 | 136.1 | 180.0 | schematic, bench dco |

The fine range is counted against the band steps next to each band, as design note "DCO
datasheet" defines it. Counted against the largest band step of the whole range it is 1.47 steps
at ss, because the lowest bands have the narrowest fine spans. The fine step is sampled at four
code pairs, two across the fine code's MSB in the mid band and one at each end of the top band,
not at every code.

### 5.4 Loop model

Bench model characterises every block at the corner, writes the model's tables and runs the loop
model around the Verilated logic. Each figure is the worst over reference frequencies of 97.5,
100 and 102.5 MHz. The rows of the clean-clone CI run of 83f1398 are listed below.

| Row | Limit | tt | ss | ff | Margin tt | Margin ss | Margin ff | Kind, bench |
|---|---|---:|---:|---:|---:|---:|---:|---|
| cold_start, to 10 ppm over 2 µs (µs) | at most 100 | 88.1 | 83.4 | 87.4 | 11.9 | 16.6 | 12.6 | model, bench model |
| relock, after a quarter-cycle step (µs) | at most 3 | 1.72 | 1.63 | 1.90 | 1.28 | 1.37 | 1.10 | model, bench model |
| bandwidth, tracking gear (MHz) | at most 10 | 6.48 | 5.34 | 6.63 | 3.52 | 4.66 | 3.37 | model, bench model |
| deterministic_jitter, tracking gear (ps pp) | at most 4 | 1.23 | 1.12 | 1.16 | 2.77 | 2.88 | 2.84 | model, bench model |
| monitor, worse of the two parts below (%) | at most 0.05 | 0.0020 | 0.0022 | 0.0032 | 0.0480 | 0.0478 | 0.0468 | model, bench model |
| monitor, continuous reading (%) | at most 0.05 | 0.0004 | 0.0009 | 0.0020 | 0.0496 | 0.0491 | 0.0480 | model, bench model |
| monitor, one-shot count (%) | at most 0.05 | 0.0020 | 0.0022 | 0.0032 | 0.0480 | 0.0478 | 0.0468 | model, bench model |
| jitter, 10 kHz to 50 MHz (ps rms) | at most 2.5 | 0.197 | 0.197 | 0.189 | 2.303 | 2.303 | 2.311 | model estimate, bench model |
| jitter_stretch, 10 kHz to 50 MHz (ps rms), stretch | at most 2.0 | 0.197 | 0.197 | 0.189 | 1.803 | 1.803 | 1.811 | model estimate, bench model |

Relock is timed from the step until the divided clock's time error stays within 10 ps of its
mean before the step for 1 µs. A quarter-cycle step drops the lock output, which returns later,
once the 128-decision lock window of section 4.2 has passed.

The random jitter is an estimate from sensitivities and device noise, since ngspice devices are
silent in a transient. The DCO's impulse sensitivity comes from charge kicks in one transient, the
device noise from .noise at the cycle's bias points, and the loop model adds the bang-bang limit
cycle, the delta-sigma dither and the detector's noise. The continuous reading compares
MONITOR_COUNT over two windows in TRACK with the mean table frequency of the codes applied. The
one-shot count is taken in MEASURE at band 0, fine 0 and at band 63, fine 127, and compared with
the table's frequency at that code.

The same runs characterise the DCO's charge kicks and the detector. Their figures are listed
below against the plan's budgets, which no row judges.

| Figure | Plan | tt | ss | ff | Kind, bench |
|---|---|---:|---:|---:|---|
| DCO kicks, double against single charge (% of the sensitivity's peak) | at most 5 | 0.60 | 0.84 | 0.62 | schematic, bench model |
| Detector decision latency, 1 ps from the flip point (ns) | at most 2 | 0.551 | 0.794 | 0.403 | schematic, bench model |
| Detector offset, divided less reference (ps) | | 49.9 | 87.5 | 30.7 | schematic, bench model |
| Detector regeneration constant (ps) | | 14.8 | 23.4 | 9.1 | schematic, bench model |

### 5.5 Transistor loop and slip

Bench loop uses the two-run form. Run A settles the loop from preset codes and a phase error of
about 150 ps with the Verilated logic, the transistor detector and DAC, and a behavioural DCO and
divide-by-32 fitted to the DCO at that corner. Run B runs every analog block as transistors with
the logic and slip watch, from lock, for ten reference cycles and then 30 more after a 20 ps
reference step with the gear held in acquisition, and the model runs the same start and step.
Bench slip forces an ILFD code that leaves the drive 0.5 % beyond its locking edge, one cycle into
a slip window, and times the flag. The rows of the clean-clone CI run of 83f1398 are listed below.

| Row | Limit | tt | ss | ff | Margin tt | Margin ss | Margin ff | Kind, bench |
|---|---|---:|---:|---:|---:|---:|---:|---|
| lock_typical, error over the last 1 µs (ppm) | at most 10 | 0.528 | | | 9.47 | | | schematic, bench loop, run A |
| lock, error over the last 1 µs (ppm) | at most 10 | 0.528 | 0.301 | 0.393 | 9.47 | 9.70 | 9.61 | schematic, bench loop, run A |
| model_agreement, return after the step (%) | at most 20 | 0.66 | 1.41 | 0.02 | 19.34 | 18.59 | 19.98 | schematic against model, bench loop, run B |
| slip, flag after the forced code (µs) | at most 3 | 1.28 | 1.28 | 1.28 | 1.72 | 1.72 | 1.72 | extracted ILFD, schematic checker, Verilated logic, bench slip |

### 5.6 Power

The power row (loop.power_mw) is the sum of the analog blocks' supply power in run B of bench loop
and the logic's own power. The logic's power comes from its synthesis at the corner's Liberty and
OpenSTA's power report, with the switching activity of a locked model run (design note "Loop
bench: power with slip watch running"). The row is judged at tt, and the ss and ff figures are
printed. The figures of the clean-clone CI run of 83f1398 are listed below.

| Figure | Limit | tt | ss | ff | Margin tt | Kind, bench |
|---|---|---:|---:|---:|---:|---|
| power, with slip watch running (mW) | at most 30 at tt | 26.28 | 24.39 | 28.16 | 3.72 | schematic and synthesised logic, bench loop |
| Analog blocks, run B (mW) | | 22.09 | 20.92 | 23.26 | | schematic, bench loop |
| Logic (mW) | | 4.19 | 3.47 | 4.91 | | synthesised netlist without layout, bench loop |

The logic's netlist in bench loop held 4 002 cells and 594 registers at every corner, and every
register's activity was annotated from the model run. The ss and ff Liberty views are the kit's
nearest (ss_100C_1v60 and ff_n40C_1v95), so the logic's power reads low at ss and high at ff.

### 5.7 Logic

The logic's rows run once, with no analog corner. Bench flow takes the logic through the kit's
OpenROAD flow on two threads and times the routed layout at its own slow (ss_100C_1v60) and fast
(ff_n40C_1v95) corners, at 102.5 MHz with a 5 % derate. The rows of the clean-clone CI run of
83f1398 are listed below.

| Row | Limit | Figure | Margin | Kind, bench |
|---|---|---:|---:|---|
| logic_bench, failed checks of 165 | 0 | 0 | 0 | model, bench logic, on the committed table sets |
| logic_reset, unknown outputs after reset | 0 | 0 | 0 | Icarus, bench reset |
| flow_setup, worst setup slack of both corners (ns) | at least 0 | 0.145 | 0.145 | routed layout, bench flow |
| flow_hold, worst hold slack of both corners (ns) | at least 0 | 0.109 | 0.109 | routed layout, bench flow |
| flow_drc, DRC violations of the routed logic | 0 | 0 | 0 | routed layout, bench flow |
| flow_electrical, slew, capacitance, fanout and antenna violations | 0 | 2 | −2 | routed layout, bench flow |

The figures of bench flow at each of its corners are listed below.

| Figure | Slow corner | Fast corner | Kind, bench |
|---|---:|---:|---|
| Worst setup slack (ns) | +0.145 | +0.841 | routed layout, bench flow |
| Worst hold slack (ns) | +0.487 | +0.109 | routed layout, bench flow |
| Slew, capacitance and fanout violations | 0 | 0 | routed layout, bench flow |

The routed layout holds 6 263 logic cells with 53 670.2 µm² of cell area in a die of
123 851.2 µm², and bench flow took 2 329 CPU-seconds on two threads. The logic was restructured in
this release to close these rows (design review R25 to R27): the loop's output add and
delta-sigma folded into one add, the gear planned a decision ahead, the register block on the
falling edge with a read-data register, and the codes to the analog blocks from flip-flops of their
own. The flow repairs setup after global routing with 0.1 ns of margin and repairs antennas
before and after detailed routing (design note "Logic: OpenROAD flow at the slow and fast
corners", section 10). The synthesised logic's cells and registers before and after, from
`make -C rtl timing` (Yosys and ABC at the slow Liberty, no layout), are listed below.

| Figure | Before (e2025c5) | After (83f1398) | Kind |
|---|---:|---:|---|
| Cells, default mapping | 3 709 | 4 785 | synthesised netlist |
| Cells, the flow's mapping (`MAPPING=flow`) | 4 650 | 5 921 | synthesised netlist |
| Flip-flops | 582 | 606 | synthesised netlist |
| Loop's full cycle, the flow's mapping, slow corner (ns of slack) | −1.123 | +2.244 | synthesised netlist |
| Logic cells of the routed layout | 5 174 (bench run of 5f6a9bc) | 6 263 | routed layout |

The flip-flops that went (the restore value now the saved integral, the one-shot count in the band
search's start register, narrower counters: about 40 in all) are outweighed by those added for timing
(the gear planned for each next decision, the falling-edge read data, the registered requests and
the codes' own outputs).

### 5.8 Further figures

The clean-clone CI run of 507eedc, before the logic changes of this release, printed the figures
below, which no row judges.

| Figure | tt | ss | ff | Kind, bench |
|---|---:|---:|---:|---|
| Tank swing ratio, tp over tn | 1.000 | 1.000 | 1.000 | schematic, bench dco |
| Duty cycle at outbuf's output (%) | 50.00 | 49.99 | 49.99 | schematic, bench dco |
| DCO shift when slip_div2 is enabled (MHz) | −1.69 | −1.79 | −1.53 | schematic, bench dco |
| DCO phase noise at 1 MHz (dBc/Hz) | −120.4 | −118.1 | −118.7 | estimate, bench model |
| Part of it from the bias (dBc/Hz) | −136.3 | −128.7 | −122.8 | estimate, bench model |
| Return after the 20 ps step, transistors (cycles) | 8.21 | 15.10 | 10.62 | schematic, bench loop, run B |
| Return after the 20 ps step, model (cycles) | 8.15 | 14.88 | 10.61 | model, bench loop |
| Model's DCO offset fitted before the step (kHz) | +80.0 | −45.0 | −27.5 | model, bench loop |

The block benches below were run once each during design with `signoff sim` on the schematic,
outside CI, in earlier releases.

| Block | Figure | tt | ss | ff | Bench |
|---|---|---:|---:|---:|---|
| bias | unit current, NMOS / PMOS (µA) | 99.8 / 99.8 | 104.1 / 105.3 | 97.5 / 96.5 | bias |
| bias | start-up (µs) | 0.22 | 0.36 | 0.26 | bias |
| div8_tspc | power at 800 MHz (mW) | 0.179 | 0.166 | 0.193 | div8 |
| div8_tspc | highest input frequency (MHz) | 3374 | 1830 | 4499 | div8 |
| outbuf | swing into 100 fF (V pp differential) | 0.90 | 1.03 | 0.76 | outbuf |
| slip_div2 | current (mA) | 1.34 | 1.29 | 1.32 | slip_div2 |

The block figures below changed in this release. bbpd gained a 1 µm switch that joins its latch's
sources while the clock is high, so the latch regenerates from both sides (design note "Detector:
decision latency, bbpd bench against the model's characterisation", section 4). Its bench now
reads each decision 0.1 ns before the reference falls, where the logic takes it. slip_xor and
slip_comp gained their enable (design note "Slip checker: enable of slip_xor and slip_comp",
sections 3 and 4). The figures come from design runs of `signoff sim` on the schematic, one corner
a run, named by those notes.

| Block | Figure | tt | ss | ff | Bench |
|---|---|---:|---:|---:|---|
| bbpd | decision at 1 ps (ns) | 0.551 | 0.795 | 0.403 | bbpd |
| bbpd | static offset (ps) | −49.98 | −87.48 | −30.80 | bbpd |
| bbpd | supply power (µW) | 41.6 | 46.2 | 45.0 | bbpd |
| checker | supply current, en_checker high (mA) | 0.595 | 0.597 | 0.585 | checker |
| checker | supply current, en_checker low (nA) | 7.6 | 49.8 | 4.8 | checker |
| checker | transitions in the ten cycles after a wake | 0 | 0 | 0 | checker |
| checker | transitions in 32 cycles, locked at 0°, 90°, 180° (worst) | 0 | 1 | 0 | checker |
| checker | transitions in 32 cycles, 1 % beat | 10 | 10 | 10 | checker |
| slip_comp | hysteresis (mV) | 12.17 | 11.69 | 12.65 | checker |
| slip_filter | corner (MHz) | 56.27 | 41.66 | 76.76 | checker |

The one transition at ss came from the case locked at 90°, in quadrature, which no locked case of
the real ILFD comes near. Its level sits within 1 mV of the comparator's trip point with or without
the enable, and one sample of the seeded noise took it past. The cases at the ILFD's locking edges
keep a margin of 148 mV or more beyond the nearer trip point.

The never-flag runs below were made during this release outside CI.

| Figure | tt | ss | ff | Kind, run |
|---|---:|---:|---:|---|
| Slip flags with the ILFD locked at either edge of its kept code | 0 | 0 | 0 | extracted ILFD, schematic checker, `make slip-never-flag` |

The bias current spans 62 to 150 µA at the crossings of the specification's ranges (slow and cold,
and fast and hot at 1.71 V). Benches dco and ilfd were run there once outside CI (design note
"ILFD and DCO swing at the bias crossings"), with the figures below.

| Figure | Slow and cold | Fast and hot, 1.71 V | Kind, bench |
|---|---:|---:|---|
| DCO swing at the range ends, differential peak (V) | 0.841 | 1.665 | schematic, bench dco |
| DCO band range (GHz) | 2.923 to 3.378 | 3.089 to 3.415 | schematic, bench dco |
| Least ILFD locking side (%) | 3.07 | 2.77 | extracted, bench ilfd |

Four crossings of process, temperature, supply and passives lie outside the three sign-off
corners. They are listed below.

| Crossing | Process | Temperature | Supply | Coil Q | Resistors, capacitors |
|---|---|---:|---:|---:|---|
| slow_cold | ss | −40 °C | 1.71 V | 10 | high |
| fast_hot | ff | 125 °C | 1.71 V | 12 | low |
| slow_passives_low | ss | 125 °C | 1.71 V | 10 | low |
| fast_passives_high | ff | −40 °C | 1.89 V | 12 | high |

Bench loop, the prescaler and the TSPC divider were run there outside CI as design runs (design
note "Loop and prescaler at the four crossings"). Those runs used the tree of commit d3ac198,
before the bbpd's latch source switch, and the runs marked with the cml2cmos mend used a copy of
that tree with the mend. Slow and cold, cml2cmos held its output high, so the prescaler gave no
clock and bench loop stopped in its characterisation. The mend, low-threshold input inverters
(design note "cml2cmos: output held high slow and cold"), is in the committed cell since
commit 2a090f7. The checker was run at the same crossings with its enable in place
(design note "Slip checker at the crossings", which names no commit), on schematics with sine
stand-ins for the DCO and ILFD tanks. The figures are listed below.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high | Kind |
|---|---:|---:|---:|---:|---|
| lock, frequency error (ppm) | 0.428, with the mend | 0.402 | 0.215 | not run | schematic, bench loop |
| model_agreement (%) | 1.96, with the mend | 5.00 | 3.88 | not run | schematic against model, bench loop |
| Analog supply power, run B (mW) | 13.58, with the mend | 28.45 | 28.40 | not run | schematic, bench loop |
| cold_start (µs) | 87.4, with the mend | 81.6 | 205.1, a lower bound | 99.995 | model, bench loop |
| relock (µs) | 1.95, with the mend | 41.0, a lower bound | 8.38 | 2.10 | model, bench loop |
| Detector decision latency (ns) | | 3.58 | 2.52 | 0.65 | schematic, bench loop's characterisation |
| DCO range (GHz) | | | 3.125 to 3.467 | 2.895 to 3.317 | schematic, bench dco |
| cml2cmos swing at 3.20 GHz (V) | 1.834, with the mend | 1.763 | 1.778 | 1.966 | schematic, prescaler deck with the mend |
| Prescaler duty error (%) | 3.58, with the mend | 0.28 | 0.06 | 1.42 | schematic, prescaler deck with the mend |
| div8_tspc highest input frequency (MHz) | 1830 | 3758 | 1830 | 4499 | schematic, bench div8 |
| Checker, locked transitions in 32 cycles (worst of six phases) | 0 | 0 | 0 | 0 | schematic, bench checker |
| Checker, transitions in 32 cycles, 1 % beat | 10 | 10 | 10 | 10 | schematic, bench checker |
| Checker, edge levels beyond the nearer trip point (mV) | 115.7 | 173.9 | 123.5 | 117.3 | schematic, bench checker |
| Checker current, en_checker high (mA) | 0.378 | 0.845 | 0.776 | 0.379 | schematic, bench checker |
| Checker current, en_checker low (nA) | 4.7 | 1051 | 49.4 | 4.9 | schematic, bench checker |
| slip_filter corner (MHz) | 44.7 | 71.6 | 71.0 | 44.8 | schematic, bench checker |

Slow with low passives, the DCO misses dco_low's 3.12 GHz by 4.9 MHz, and the model's cold start
at 97.5 MHz ends in FAIL with relock at 8.38 µs. Fast with high passives, the preset search's
cubic fit of the flattening fine law stops bench loop before its settling and step runs. Fast and
hot, the detector's latency of 3.58 ns, measured before the latch source switch and not rerun
there, went with a relock case that never reached TRACK. The checker has not yet been run at the
crossings with the transistor ILFD. These items stand open in section 8.

## 6. Plots

Each plot below is drawn by the script of the same name in doc/plots. The committed PNGs of the
DCO's tuning curves, the lock transient and the phase noise were drawn at tt by `make plot-dco
plot-lock plot-phase-noise` from the run folders of the clean-clone CI run of 507eedc,
build/signoff/tubil/spec/dco/tt, build/signoff/tubil/spec/loop/tt and
build/signoff/tubil/spec/model/tt, given as PLOT_DCO_RUN, PLOT_LOOP_RUN and PLOT_MODEL_RUN. The
plot's title says whether a curve comes from the model or from the schematic.

The DCO's tuning curves come from bench dco at tt (schematic). Bench dco measures every band at
fine codes 0 and 127 only, so the lines between them are straight.

![DCO tuning curves of every band at tt](plots/dco-tuning.png)

The lock transient shows the model's cold start on the committed tt table set at 97.5, 100 and
102.5 MHz, and the 20 ps reference step of bench loop's run B (schematic) against the model on
the same start.

![Cold start and step response at tt](plots/lock-transient.png)

The phase noise by source is a model estimate from bench model at tt.

![Phase noise in total and by source at tt, a model estimate](plots/phase-noise.png)

The ILFD's layout is drawn from build/gds/ilfd.gds of `make gds`.

![Layout of the ILFD cell](plots/ilfd-layout.png)

## 7. Area

The ILFD is the only drawn analog block. Its cell takes 7223.8 µm² (layout, signoff/ilfd.toml, in
the clean-clone CI run of 83f1398).

The logic's area comes from the routed layout of the kit's OpenROAD flow, in bench flow of the
same run. Its figures are listed below. Logic cells are the placed cells that have an output, so
fill, decap, tap and diode cells are left out.

| Figure | Value | Kind, bench |
|---|---:|---|
| Logic cells | 6 263 | routed layout, bench flow |
| Cell area (µm²) | 53 670.2 | routed layout, bench flow |
| Die area (µm²) | 123 851.2 | routed layout, bench flow |

The other blocks are estimated from their schematics. Each estimate is the sum of W × L over the
block's MOS devices (total width times length), the plate area of its MIM capacitors and the body
area (width times length) of its resistors, from the device lines of its subcircuit. Diffusion
beyond the gate, wells, taps, spacing and wiring are left out, and the coils are outside the IP's
cells. The estimates are listed below, with bbpd, cml2cmos, slip_xor and slip_comp as changed in
this release.

| Block | MOS (µm²) | MIM (µm²) | Resistors (µm²) | Total (µm²) | Kind |
|---|---:|---:|---:|---:|---|
| bias | 27.8 | 2048.0 | 5.4 | 2081.1 | schematic estimate |
| dco_core | 525.7 | 4096.0 | 30.8 | 4652.5 | schematic estimate |
| dco_bank | 29.5 | 561.0 | 2646.0 | 3236.5 | schematic estimate |
| dco_dac | 39.7 | 0 | 179.6 | 219.3 | schematic estimate |
| div2_cml | 74.0 | 50.0 | 106.7 | 230.7 | schematic estimate |
| cml2cmos | 4.6 | 50.0 | 74.9 | 129.5 | schematic estimate |
| div8_tspc | 10.1 | 0 | 0 | 10.1 | schematic estimate |
| bbpd | 10.9 | 0 | 0 | 10.9 | schematic estimate |
| slip_div2 | 48.3 | 207.5 | 111.6 | 367.3 | schematic estimate |
| slip_xor | 23.0 | 140.9 | 95.1 | 259.0 | schematic estimate |
| slip_filter | 0 | 661.0 | 21.1 | 682.1 | schematic estimate |
| slip_comp | 9.6 | 0 | 545.9 | 555.5 | schematic estimate |
| outbuf | 68.5 | 388.0 | 95.3 | 551.8 | schematic estimate |
| Blocks above | | | | 12 986 | schematic estimate |
| ilfd, same method | 1230.4 | 1486.3 | 65.8 | 2782.5 | schematic estimate |
| ilfd, drawn | | | | 7223.8 | layout |

The drawn ILFD takes 2.6 times the device area of its schematic. At the same ratio the blocks
above would take about 33 700 µm², a rough guide until they are drawn.

## 8. Known limits

The items below are open in this release, each with its reason in short. They are the rows of the
pending list in signoff/pending, which `signoff run` reads.

| Item | State |
|---|---|
| logic_flow | Bench flow took 2 329 CPU-seconds in this run on two threads, against the plan's 10 CPU-minutes and the aim of 15; detailed routing with its own pin access and the antenna repair after it takes most of it. No KLayout or Magic DRC of the logic's GDS is run. |
| crossings | At the four crossings (section 5.8), the DCO misses dco_low by 4.9 MHz slow with low passives, where the model's cold start at 97.5 MHz ends in FAIL and relock takes 8.38 µs. Fast with high passives, the preset search stops bench loop. Fast and hot, a model relock case never reached TRACK, with the detector's latency measured before the latch source switch and not rerun. The checker has not run there with the transistor ILFD. |
| dco_band_range | The planned band range of 3.00 GHz or lower to 3.40 GHz or higher is missed (2.976 to 3.340, 2.898 to 3.346 and 3.044 to 3.337 GHz at tt, ss and ff). Rows dco_low and dco_high are met with 57 MHz or more to spare. With a 7-bit fine code, the span at ff, the fine range at ss and the fine step at ff cannot all be met. |
| model_characterise_budget | Bench model took 406 to 513 CPU-seconds (characterisation 352 to 455) in this run, against the plan's 480 s and 360 s. |
| ci_time | The clean-clone CI run took 87 minutes on 8 cores against the 30-minute aim, and 276.5 CPU-minutes in all against the 118 that a 2-core machine allows within CI's limit. |
| slip_bench_budget | Bench slip took 807 to 808 CPU-seconds in this run, within the plan's 900 s on this machine; on a slower host with every core busy it has reached the budget. |
| switch_voltage | Design review R21: an open band-bank switch has its ends at vdd and follows the tank through its MIM with the gate at 0 V, so bench dco's deck at band 63, fine 127 gave 2.22 V gate to drain at tt and 2.29 V at ff, and the ILFD's trim switches 1.81 and 1.93 V, against the 1.95 V that the kit's 1.8 V devices allow. The mid-supply bias of open ends is not built. |
| tank_loss | Design review R22: the loaded DCO tank Q is 4.77 at tt against the coil's 10.9; the losses outside the coil are not yet accounted one by one. |
| tail_current | Design review R23: the DCO's tail current follows the resistor corner, so slow with low passives the DCO gives 3.125 GHz at fine 0 against dco_low's 3.12. The steady tail and the re-centred band plan are not built. |
| jitter_by_source | Design review R28: the jitter estimate has no term for the divider chain or the supply, and no separate figure for the reference. |
| dco_phase_noise_slope | Design review R29: the DCO's estimated free-running phase noise falls about 41 dB a decade from 1 MHz to 10 kHz, steeper than flicker's 30; the cause is not found. |
| model_agreement_fitted_offset | Design review R32: row model_agreement is met with a model DCO frequency offset fitted to the transistor run's ten edges before the step, a parameter taken from the run that the model is compared with. |
| dco_core_high, dco_bank_overlap | The DCO core and band bank are not drawn yet, so their locked rows have no configuration; the schematic meets dco_high and dco_overlap (section 5.3). |
| prescaler_bench | The prescaler bench sets the ILFD's drive from the supply alone, which overdrives the ILFD by about 30 % at two crossings and underdrives it at the other two. It prints a duty error of 0 when the output never toggles, which signoff voids as a failed run. |

The stretch row ilfd_estimate is not met (section 5.3) and gates nothing. No row stands as out
of reach.

## 9. Sign-off

The clean-clone CI run of 83f1398 ended with the verdicts below.

| Configuration | Verdict | Checks |
|---|---|---|
| signoff/ilfd.toml | SIGNOFF PASS | lock pass (2 of 2 items), drc pass (1 of 1 items), lvs pass (1 of 1 items), pex pass (1 of 1 items), spec pass (2 of 2 items), faults pass (1 of 1 items) |
| signoff/tubil.toml | SIGNOFF FAIL | lock pass (2 of 2 items), spec fail (21 of 22 items), faults pass (5 of 5 items) |

Every planted fault was caught, 6 of 6. The faults, each a patch in tests/faults/, are listed below.

| Patch | Fault | Caught by | Configuration, bench |
|---|---|---|---|
| circuit-ilfd-trim-bus-reversed | the ILFD's trim bus reversed in schematic and drawing | cold_start, 205.1 µs at tt, ss and ff: calibration fails, so the model's cold start ends in FAIL | tubil.toml, bench model on the faulted extraction |
| circuit-dco-band-msb-units | two unit cells too many in the DCO bank's top bit | dco_overlap, −0.39 steps at ss | tubil.toml, bench dco |
| logic-centre-isolated-pass | centring counts a pass beyond a failing code | logic_bench, 3 failed checks | tubil.toml, bench logic |
| logic-band-reach-target | band search's reach test disabled (design review R20) | logic_bench, 12 failed checks | tubil.toml, bench logic |
| logic-fail-after-four-tries | FAIL on the fourth failed try | logic_bench, 12 failed checks | tubil.toml, bench logic |
| layout-trim-track-shared | two trim tracks of the ILFD drawn on one x | lvs, 8 MIM capacitors in the layout against 10 | ilfd.toml |

The run took 87 minutes on 8 cores, from 06:42:53 to 08:09:38 UTC, and 276.5 CPU-minutes
in all (16 588 CPU-seconds: the build, the unit tests and both sign-offs, from the shell's
times). Its table of benches and fault runs gave 16 162 CPU-seconds. The CPU time of each
bench and corner is listed below.

| Bench | Plan (s) | tt | ss | ff |
|---|---:|---:|---:|---:|
| dco | 180 | 228 | 251 | 273 |
| dco, five mismatch samples at tt | 180 each | 243, 231, 235, 246, 215 | | |
| ilfd, tubil.toml | 480 | 313 | 333 | 297 |
| ilfd, ilfd.toml | 480 | 337 | 365 | 339 |
| model | 480 | 406 | 433 | 513 |
| model, characterisation | 360 | 352 | 377 | 455 |
| loop | 1680 | 962 | 1 004 | 978 |
| slip | 900 | 808 | 808 | 807 |
| logic, one run | 600 | 34 | | |
| reset, one run | 600 | 0 | | |
| flow, one run on two threads | 600 | 2 329 | | |

The fault runs took 227 to 250 CPU-seconds a corner for the DCO bank, 687 to 846 CPU-seconds a corner for the ILFD trim bus through bench model, 48 to 52 for each fault of the logic. This machine ran the same work more slowly than in the run
of 507eedc (bench dco's deck, unchanged, took 228 CPU-seconds of analysis at tt against
79). The earlier clean-clone runs and the attempts to shorten CI are in design note "CI time:
clean-clone runs against the 30-minute aim".

`signoff run --release` on signoff/ilfd.toml in a clean clone of 83f1398 ended with the line below;
on signoff/tubil.toml it was not run with this release (README section 2). Only a last line of
SIGNOFF PASS from `signoff run` is signed off.

```
SIGNOFF PASS ilfd: 6 passed; not applicable: lef, rebuilt, goals
```
