# TUBIL

TUBIL is 3.2 GHz clock-synthesis IP for SKY130 at 1.8 V. A bang-bang digital PLL locks an LC DCO
to 32 times a 97.5 to 102.5 MHz reference. The DCO drives a tail-injected LC injection-locked
divide-by-2 (ILFD) as the first prescaler, and a beat checker proves that the ILFD has not slipped.
Every analog block is hand-written SPICE on the kit's devices, and the loop's logic is
synthesisable SystemVerilog.

## 1. Block diagram

The loop and its checker are connected as follows.

```
 ref ──┬──────────────► bbpd (StrongARM + SR) ──early──┐
       │                      ▲ div/divb               ▼
       │  div8_tspc ◄ cml2cmos ◄ div2_cml ◄ ilfd ◄─inj── DCO ──► outbuf ──► clk_out±
       │     └─state[2:0]──► logic      │     trim▲  ▲ band[5:0], vtune ◄ dco_dac ◄ fine[6:0]
       │                 slip_xor ◄─────┘         │  │
       │                    ▲ slip_div2 ◄── DCO   │  │
       │        slip_filter ▼                     │  │
       └─► slip_comp (clocked by ref, hysteresis) ──slip──► logic: PI filter, ΔΣ, lock detection
 bias (constant gm) ──► vbn/vbp to every tail and mirror
```

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs the machine's EDA tools: ngspice 45 with d_cosim, Verilator, g++ (C++17) and
`signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that every failure is on the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `make loop` | builds everything from source and runs the whole transistor loop at the typical corner |
| `make test` | builds, runs the unit tests, then `signoff run` whole on each configuration in signoff/ |

`.ci/run` installs what is missing, runs `make test` and prints the pending list and the ngspice
time of each bench.

## 4. Files

| Folder | Contents |
|---|---|
| blocks/ | one leaf subcircuit a file; blocks/top/ holds the levels above, blocks/behavioural/ the stand-ins |
| rtl/ | the loop's logic and its d_cosim wrapper |
| benches/ | ngspice decks and the C++17 loop bench driver |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | test inputs (cases/), outside files (fixtures/) and planted faults (faults/) |
