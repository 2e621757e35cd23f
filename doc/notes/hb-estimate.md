# Harmonic-balance estimate of the ILFD locking range

## 1. Method

model/source/hb follows K. Metaxas et al., "Nonlinear Analysis of Differential LC Oscillators and
Injection Locked Frequency Dividers" (IEEE Open Journal of Circuits and Systems, 2025), sections II
and III. The equations used, by the paper's numbers, are listed below.

| Equation | Use | Function |
|---|---|---|
| (3), (4) | normalised model, Q = sqrt(L/C)/R and G = R Γ / V_r | `check_region`; transient test |
| (12), (13) | Fourier coefficients an, cn of the injection g | `injection_series` |
| (14), (15) | Fourier coefficients bn(B) of the pair's f | `nonlinearity_series` |
| (19) | the set S: every n for even N, even n for odd N | `harmonic_set` |
| (20), real part at A = 0 | free-running amplitude B = 2 Q² G b1(B) | `free_running_amplitude` |
| (21) | output offset Δω = ω0 / (2Q) · P(θ) / D(θ) | `locking_range` |
| (22) to (24) | P(θ), D(θ), sn, dn | `numerator`, `denominator` |
| (26) to (29) | one-term closed form, even injection | `one_term_range` |
| (25), Table 1 | k-term extremes of P/D over θ | `k_term_range` |

The k-term extremes come from 2048 grid points over one period of θ (2π/N), then 80
golden-section steps about the largest and the smallest grid value. D(θ) ≤ 0 at a grid point
fails, since (21) then has no bounded solution (the injection is too strong for the estimate).
The region check fails on G ≥ 1 or Q²G ≤ 1 and names the condition. The paper takes B as the
free-running amplitude under weak injection; the code does the same.

## 2. Coefficient convention

Equations (12) to (15) write g = a0 + 2 Σ an cos nφ + 2 Σ cn sin nφ, so the paper's an, bn and cn
for n ≥ 1 are half the ordinary harmonic amplitudes, while a0 and b0 are the means. Every function
takes and returns the paper's coefficients. Coefficients that are stated in the ordinary way, such
as the specification's a0 = I0(A), an = 2In(A), pass once through `from_ordinary`, which keeps the
mean and halves each harmonic. A test checks that quadrature (13) of exp(A cos φ) gives In(A),
not 2In(A).

## 3. Normalisation

The circuit maps onto the normalised model in `normalise` (model/source/hb/locking.cpp). The tank
is a differential parallel RLC with Rp = Q ω0 L, which is section III's form of the series loss R
(Rp = Q²R). With gm the pair's negative conductance at v = 0 and Γ = half the quiescent tail current:

| Quantity | Expression | Meaning |
|---|---|---|
| V_r | Γ / gm | makes f'(0) = 1 |
| G | Rp gm / Q² | R Γ / V_r of equation (4) |
| Q²G | Rp gm | small-signal loop gain |
| f(x) | i(x V_r) / Γ | i: odd part of the pair's current into the tank |
| g(φ) | I_tail(A cos φ) / I_tail(0) | g = 1 without injection |
| DCO edges | N (f0 + f0 / (2Q) · P/D extremes) | f0: free-running output frequency |

Γ is a free choice: scaling Γ and V_r together leaves G, P/D and the range unchanged. The
current into the tank is half the drain difference I(on) − I(op), because equal and opposite drain
currents form a floating source of half their difference across the tank.

## 4. Sweep files

The characterisation writes two sweeps as plain two-column text ('#' comments allowed), read by
`read_sweep`. The columns are given in the table below.

| Sweep | First column | Second column | Checks |
|---|---|---|---|
| pair | V(op) − V(on), V, drains at their common mode | I(on) − I(op), A, at the quiescent tail | spans 0 V; current rises through 0 (it may droop at large \|v\|) |
| tail | injection voltage about its quiescent point, V | tail current, A | spans 0 V; current positive at 0, never falls or goes negative |

Both fail on a missing file, fewer than 9 rows, a row that is not two finite numbers, or a first
column that does not rise strictly. The fits are shape-preserving cubics through the points
(Fritsch and Carlson slopes, no overshoot between points); the pair keeps only its odd part, so
an offset or even part drops out. The free-running swing and the injection amplitude must lie
inside the swept span, or the estimate fails rather than extrapolating. ngspice's `wrdata` of one
vector after a DC sweep writes this form.

Where the tank's loss is not known, `resistance_from_swing` (and `--swing` of `tubil_model hb`)
takes Rp from a measured free-running swing V as V / I1(V), with I1 the first harmonic of the
pair's tank current at that swing.

The injection amplitude is the peak of the sweep's first column at the same node: for this ILFD,
the tail gate, which the DCO drives through the injection capacitor. The DCO's swing on tp must
therefore be scaled by the coupling ratio onto the tail gate before it is given here.

## 5. Tests

`make -C model test` ran on a clean export of commit 9961106 built in /tmp: 140 passed and 1
failed (a loop driver test outside hb that needs a build/model folder in the tree); all 40 hb
tests passed. The specification's case
(tanh pair, exp injection, N = 2, Q = 10, G = 0.08) gives B = 10.145 and the ranges below, from
`tubil_model hb`.

| A | One term, Δω̂ Q / ω0 | Two terms | One term, ± % of ω0 | Two terms, ± % |
|---|---:|---:|---:|---:|
| 0.05 | 0.03306 | 0.03307 | 0.165 | 0.165 |
| 0.1 | 0.06610 | 0.06614 | 0.330 | 0.331 |
| 0.2 | 0.1319 | 0.1323 | 0.660 | 0.661 |
| 0.5 | 0.3252 | 0.3303 | 1.626 | 1.651 |
| 1.0 | 0.6195 | 0.6540 | 3.097 | 3.270 |

The one- and two-term forms must agree within A²/4 (relative). At small A they differ only through
a2 = I2(A) ≈ A²/8 against a1 ≈ A/2, and at the one-term optimum sin(2Nθ) is O(A) and cos(2Nθ)
near −1, so the second term moves the maximum by a relative O(A²). The factor is 1/20 for a
square-wave f and 0.065 for this tanh pair, so A²/4 leaves margin for a softer f. The test also
requires the difference to scale as A² (a ratio of 4 ± 0.4 per doubling of A), which a misplaced
second term entering at first order would break.

Other known answers in the tests: a square-wave f with linear injection, where (29) gives
(2A/3)/sqrt(1 − A²/9) and the k-term search must match it; Table 1's two-term ratio written out
and scanned on 400 000 points; a clipped line against its describing function; sampled tanh and
exponential sweeps, whose range in DCO Hz must match the normalised case within 0.2 %; a
square-law tail (a0 = 1.125, a1 = 0.5, a2 = 0.0625); a sine injection term, whose sign must
mirror the edges; and N = 3, which must use a2 with b5 and b7.

A transient of equation (3) itself (fourth-order Runge-Kutta, 100 steps a cycle, 1000 cycles to
settle and 800 to measure) must lock at 0.85 of each two-term edge and slip at 1.2 of it, at A =
0.2 and 0.5, about its own free-running frequency (0.9941 ω0: model (3) keeps the series loss).
A one-off bisection with the same integrator (10 halvings an edge) found the edges below, as a
ratio to the two-term estimate.

| A | High edge | Low edge | Mean of both |
|---|---:|---:|---:|
| 0.2 | 1.005 | 1.044 | 1.024 |
| 0.5 | 0.978 | 1.075 | 1.026 |
| 1.0 | 0.934 | 1.142 | 1.038 |

The span agrees within 4 %, and better with two terms than with one (1.042 and 1.096 at A = 0.5
and 1.0). The edges grow apart unevenly with A, which the symmetric estimate cannot show.

## 6. One-off check on the ILFD at tt

The ILFD of commit 4dbbe7b (before the injection dummy, which touches neither the pair nor the
tail) was swept once by hand in ngspice at tt (1.8 V, 27 °C, coil Q 11), trim code 8, with scratch
decks outside the project and the kit's continuous tt models as the sign-off header loads them.
These runs are not part of any bench; the characterisation is to make its own. The inputs are
listed below.

| Input | Run | Value |
|---|---|---|
| Pair sweep | DC, drains at 1.8 V ± v/2, −1.6 to 1.6 V in 10 mV, tail from the bias block | negative conductance 5.22 mS; I(on) − I(op) peaks at 1.543 mA at 0.8 V, then droops |
| Tail sweep | DC of vbn about its 0.905 V operating point, −0.5 to 0.5 V in 5 mV | 1.517 mA at 0 V |
| Tail-gate amplitude | transient locked at 3.1907 GHz, 0.595 V peak behind 50 Ω on tp, 40 to 50 ns | 0.296 V peak (AC: 0.492 of tp) |
| Free-running | transient, 30 ns | 1.5954 GHz, 0.397 V differential peak |
| Tank | L = 4 nH, Rp from the swing (`--swing`) | Rp 428 Ω, Q 10.7, G 0.020, Q²G 2.23 |

The estimate (`tubil_model hb --pair-sweep ... --swing 0.3972 --amplitude 0.298`) is compared
below with a transient bisection of each edge (7 halvings from a 2 to 8 % bracket, locked when the
mean output over 40 cycles after 42 ns is half the input within 1e-4, as the ilfd bench judges).

| Figure | High edge | Low edge |
|---|---:|---:|
| Transient, locked edge (%) | +3.59 | −3.73 |
| One-term estimate (%) | +4.23 | −4.23 |
| Two-term estimate (%) | +4.41 | −4.41 |
| Two-term over transient | 1.23 | 1.18 |

The estimate is about 20 % wide at this drive. Three causes were checked with scratch programs on
the same sweeps:

- Injection strength. The locked swing is 0.80 V against 0.40 V free running, but B solved with
  the injection at each θ (the real part of (20) with a0 and an) moved the two-term edge by less
  than 0.3 %.
- Tail current. The tail sweep predicts a mean, first and second harmonic of 2.075, 2.638 and
  0.557 mA at 0.296 V; the locked transient's tail drain current has 2.104, 2.673 and 0.524 mA.
- The product form. Pair sweeps at tail-gate offsets of −0.3 to 0.3 V in 0.1 V steps give peaks of
  0.034 to 5.35 mA, and the curve widens with the current: I(on) − I(op) at 0.1 V is 0.70 of its
  peak at −0.1 V and 0.33 at 0.3 V. The product Γ g(t) f(v) cannot show this.

The last is the cause. The pair-family estimate of section 7, on those seven sweeps, gives
±3.64 % against the transient's +3.59 and −3.73 %.

## 7. Pair family, beyond the paper

model/source/hb/family.cpp drops the product form. The pair's tank current i(v, u) is interpolated
linearly in the tail-gate offset u between pair sweeps taken at several offsets (each with the
tail current that its offset sets), and the first harmonic I1 of i(V cos(φ + θ), A cos Nφ),
relative to the output's phase, replaces the bracket of (20): V (1 + 2jQΔω/ω0) = Rp I1, so
Δω/ω0 = Im I1 / (2Q Re I1). The free-running swing solves V = Rp Re I1 with the member at 0 V. For a
product family this is the paper's sum over every member of S; a test holds it to the six-term
estimate within 0.3 % of the range, and another shows a curve that widens as the square root of
the tail current locking over 5 to 25 % less at Q²G = 3. `tubil_model hb --pair-family
OFFSET=FILE,...` runs it. The specification names the paper's estimate, so the loop model's tables
and the stretch row keep it; the family is there for the characterisation to compare.

## 8. Limits

The paper's model takes the pair's current as Γ g(t) f(v), a tail current that scales a fixed
curve, and takes B as the free-running amplitude. DC sweeps carry no 2ω0 filtering at the tail
(the tail current check of section 6 found it small at tt). Both estimates are symmetric about the
free-running frequency for an even injection, while the transients above show edges that move
apart unevenly.

## 9. Conversion damage in the paper's text

The text version of the paper carries these faults. Each was resolved as listed.

| Place | Text | Resolved as | How |
|---|---|---|---|
| (5) | x1 = 3Q√(Gc x) | x1 = 3Q√(Gc) x | a change of variables must be linear in x to give (6); not used here |
| Before (16) | "Multiplying (15) with (12)" | (14) with (12) | (15) is the coefficient integral |
| (16) | first bracket never closes | [cos α + cos β] | matches the sine bracket and (19) |
| Section II | "the normal form (8)" | (6) | (8) is the BJT's f |
| Table 1 title | "even N ar d ever I0(t)" | even N and even I0(t) | the cn terms are absent |
| After (29) | "summations (22), (22)" | (22), (23) | P and D |
| BJT example | g = exp(A V_r cos ωt) | g = exp(A cos φ) | an = In(A) holds only so; A is already normalised to V_r |

(21) from (20), (22) to (24) and (29) from (26) were derived again from (19) and agree with the
text, signs included. The factor between (21)'s ω0/(2Q) and (25)'s ω0/Q is the two-sided span:
with an even injection P is odd and D even in θ, so the lowest P/D is minus the highest.
