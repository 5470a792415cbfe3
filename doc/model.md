# Device model

The eracm device model is the current-based MOS model of "A Current-Based Model for the MOS Transistor" with a few short-channel terms of our own. It is written twice with the same equations and the same fixed step count: once in Verilog-A (`va/eracm.va`, module `eracm`, compiled by OpenVAF and loaded into ngspice through OSDI) and once in C++ (`src/model/`) for the fitter and the unit tests. A unit test runs both on the same 200 bias points and holds them to 1e-9 relative.

## Model as implemented

All voltages are taken against the body and normalised by the type: v = type·(V − V_B). For the p-type card with its body at the rail this is the mirror V → V_DD − V, and the terminal current and charges are multiplied by the type again on the way out. The card values hold at length `lref` and are scaled by the instance as I_S = is·s·lref/l and C_ox = cox·s·l/lref, where the size factor s is nfin on a per-fin card and w/wref on a per-width card (see Card geometry below). The thermal voltage φ_t is kT/q at the simulator temperature (`$vt` in Verilog-A). The C++ copy uses the constants that OpenVAF uses for `$vt` (k = 1.3806488e-23 J/K, q = 1.602176565e-19 C), so that both copies see the same φ_t. The card's ideality m (`ideality`) multiplies φ_t wherever a voltage is normalised and in the charge scale, so below, φ_t stands for m·kT/q. In weak inversion the gate slope factor is then n·m and the source slope factor m, and at m = 1 the model is the paper's.

The pinch-off voltage carries a DIBL term, V_P = (v_g − vt0 + sigma·(b(v_d) + b(v_s)))/n, with b(v) = vdibl·asinh(v/vdibl) for vdibl > 0 and b(v) = v for vdibl = 0. The inverse sine grows as v near 0 and as a logarithm beyond vdibl, so the barrier lowering flattens at high drain voltage, and it is odd, so the sum stays symmetric in drain and source. b(v) tends to v as vdibl grows, while it vanishes as vdibl falls towards 0, so the form at vdibl = 0 is the limit of a large vdibl, and the fit keeps vdibl between 0.02 and 5 V. Each channel end has x = (V_P − v)/φ_t and a normalised charge q = √(1 + i) − 1, where i is the forward or reverse level. With i_P = 3 in eq. (6) of the paper, x = q − 1 + ln q, so q solves q + ln q = z with z = x + 1. The solver never forms e^z for z > 1. It starts from q = z − ln z for z > 1 and from q = e^z otherwise (z floored at −600 to stay clear of underflow), then takes exactly six Halley steps. Each step is kept inside (q/10, 10q), and a step that is not a number falls to the lower edge, so q stays finite and positive for every finite x, also when the equation has no root. The level is i = q·(q + 2), and the reverse direction forms q = i/(1 + √(1 + i)).

The side with the higher charge drives the current. We choose it from the voltages (forward when v_s ≤ v_d), which orders q_s and q_d the same way and keeps exact ties exact under exchange. Velocity saturation limits the drain-side charge smoothly. The saturation charge of the ACM model, q_dsat = q_hi·[1 − 2/((1 + zeta) + √((1 + zeta)² + 2·zeta·q_hi))], gives vdsat = φ_t·[(q_hi − q_dsat) + ln(q_hi/q_dsat)], and the drain-source voltage is limited as BSIM-CMG does it:

    vdseff = vds / (1 + (vds/vdsat)^msat)^(1/msat)
    q_lo_eff = q(x_hi − vdseff/φ_t)

Both copies evaluate q_dsat and vdsat in a rearranged form without the cancellation of 1 − 2/(…) at small zeta, and write vdseff as vdsat/(1 + (vdsat/vds)^msat)^(1/msat) above vdsat so that the power cannot overflow. With zeta = 0 there is no limit (vdseff = vds), q_lo_eff equals q_lo up to rounding, and the reported vdsat is 0.

The current is

    u = q_hi − q_lo_eff
    I_D = sign · I_S · u·(u + 2·q_lo_eff + 2) · (1 + lambda·(vds − vdseff)) · (1 + gain·(q_hi + q_lo_eff)/2)
          / [(1 + zeta·u)·(1 + theta·(q_hi + q_lo_eff)/2)]

where sign is +1 forward and −1 reverse. Exchanging source and drain flips the sign of I_D exactly.

The charges are those of Table I with A = 1 + q_s' and B = 1 + q_d', where q_hi and q_lo_eff are put back on their own sides. Q_I, Q_S and Q_D = Q_I − Q_S are evaluated as polynomials in q_s' and q_d', which is the same function with the −1 and −1/2 of the table cancelled algebraically, so weak-inversion charges keep full precision. Q_D is the Q_S polynomial with the sides exchanged, so Q_S + Q_D = Q_I is checked rather than built in. The body charge is Q_B = −((n − 1)/n)·Q_I and the gate charge Q_G = −(Q_I + Q_B) = −Q_I/n. Overlap and fringe add cgso·s·(v_g − v_s) and cgdo·s·(v_g − v_d) to Q_G and take them from Q_S and Q_D. The source and drain junctions add their charges to Q_S and Q_D and take them from Q_B (Junctions below). The Verilog-A module contributes I(d,s) = type·I_D and the terminal charges through ddt() on the branches (g,b), (d,b) and (s,b), so the four charges sum to zero.

### Junctions

Each junction to the body has an area part, from the instance's `as` or `ad`, and a perimeter part, from `ps` or `pd`. Each part is the depletion capacitance of a graded junction at forward bias u = −v (v the type-normalised terminal voltage, so that reverse bias is v > 0):

    C(u) = c0·(1 − u/pb)^(−mj)                                   for u < pb/2
    C(u) = c0·(1 − (1 + mj)/2 + mj·u/pb) / (1/2)^(1 + mj)           for u ≥ pb/2

with c0, mj, pb = `cj`, `mj`, `pb` for the area and `cjsw`, `mjsw`, `pbsw` for the perimeter. Above pb/2 the power law would diverge towards u = pb, so C continues as the straight line that meets its value and slope there. The charge Q(u) is the integral of C from 0 V in closed form, so it is 0 at zero bias. The drain junction is

    Q_jd = −(ad·Q_area(−v_d) + pd·Q_perimeter(−v_d))

on the drain, type-normalised, with the opposite charge on the body, and the source junction likewise with `as`, `ps` and v_s. The areas and perimeters are totals of all fingers, and the simulator's `m` scales them. The junctions carry no current and no temperature dependence, and the SG13G2 cards are fitted and used at 25 C only. With `cj` = `cjsw` = 0 they vanish, which is the case of every ASAP7 card, because the ASAP7 cells give no junction areas and BSIM-CMG runs their instances without junctions. In one AC run of `nmos_rvt` at nfin = 1 with the channel off, the body current of a 1 V drain excitation at 1 MHz gave 3.6e-29 F of drain-to-body capacitance, against 1.1e-17 F from drain to gate.

### Parameters

| Name | Unit | Meaning | Range |
| --- | --- | --- | --- |
| `type` | | +1 n-type, −1 p-type | ±1 |
| `is` | A | normalisation current I_S per fin, or per `wref` of width, at `lref` | ≥ 0 |
| `n` | | slope factor | > 0 |
| `ideality` | | ideality m, which multiplies φ_t in the normalised voltages and the charge scale | > 0 |
| `vt0` | V | threshold voltage of V_P(V_G) | |
| `cox` | F | gate oxide capacitance C_ox per fin, or per `wref` of width, at `lref` | ≥ 0 |
| `sigma` | V/V | drain-induced barrier lowering | |
| `vdibl` | V | voltage beyond which the barrier lowering grows as a logarithm, 0 for none | ≥ 0 |
| `zeta` | | velocity saturation | ≥ 0 |
| `theta` | | mobility reduction | ≥ 0 |
| `gain` | | mobility rise with the channel charge | ≥ 0 |
| `lambda` | 1/V | channel-length modulation beyond vdsat | ≥ 0 |
| `msat` | | order of the smooth saturation limit | ≥ 1 |
| `cgso`, `cgdo` | F | gate-source and gate-drain overlap and fringe capacitance per fin, or per `wref` of width | |
| `cj` | F/m² | area junction capacitance at zero bias | ≥ 0 |
| `mj` | | area grading | inside (0, 1) |
| `pb` | V | area built-in potential | > 0 |
| `cjsw` | F/m | perimeter junction capacitance at zero bias | ≥ 0 |
| `mjsw` | | perimeter grading | inside (0, 1) |
| `pbsw` | V | perimeter built-in potential | > 0 |
| `lref` | m | length at which `is` and `cox` hold | > 0 |
| `wref` | m | width at which `is`, `cox`, `cgso` and `cgdo` hold, 0 for a per-fin card | ≥ 0 |

The instance parameters are given under Card geometry. The C++ `evaluate` and `capacitances` throw on a value outside these ranges, on a value that is not finite, and `get` and `set` throw on a name that is not in the table. A card in ngspice reads `.model eracm_nmos_rvt eracm type=1 is=…`, and an instance `N1 d g s b eracm_nmos_rvt l=20n nfin=3`.

### Card geometry

The ASAP7 cards are per fin, the cards of the SG13G2 planar devices are per width, and the same model serves both. A card with `wref` = 0 is a per-fin card, and its size factor is s = nfin. A card with `wref` > 0 is a per-width card, whose `is`, `cox`, `cgso` and `cgdo` hold at width `wref` and length `lref`, and its size factor is s = w/wref. Each kind of card ignores the other's size parameter, which is still range-checked.

| Instance parameter | C++ `Instance` | Unit | Default | Range | Used by |
| --- | --- | --- | --- | --- | --- |
| `l` | `length` | m | 20 nm | > 0 | every card |
| `nfin` | `nfin` | | 1 | > 0 | per-fin cards |
| `w` | `width` | m | 0 | ≥ 0, and > 0 on a per-width card | per-width cards |
| `ng` | `fingers` | | 1 | ≥ 1 | no equation |
| `m` | `multiplier` | | 1 | > 0 | ngspice, and the C++ copy |

| `as`, `ad` | `area_source`, `area_drain` | m² | 0 | ≥ 0 | the junctions |
| `ps`, `pd` | `perimeter_source`, `perimeter_drain` | m | 0 | ≥ 0 | the junctions |

The kit's netlists give instance lines such as `XN0 net1 A1 net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=… as=… pd=… ps=… m=1`. Here `w` is the total width of all fingers, so `ng` is accepted only so that such a line loads, and it enters no equation. `ad`, `as`, `pd` and `ps` are the totals of all fingers, as the kit's subcircuit passes them to PSP 103.

ngspice applies the instance multiplier `m` itself through OpenVAF's `$mfactor` (`show` on an instance lists `_mfactor` and `m`), so the Verilog-A does not multiply by `m`. The operating-point values are those of one device, while the current of a source at a terminal and the AC current of the charges carry `m`. The C++ copy multiplies the current, every charge and the capacitances by `multiplier`, so it gives the terminal figures. In `VerilogA.MultiplierScalesTheTerminalsAndNotTheOpValues` (per-width n-type test card, w = 740 nm, l = 130 nm, V_D = 0.5 V, V_G = 0.6 V, m = 2), ngspice gave `@n2[ids]` = 3.7115e-05 A and −i(vd2) = 7.4230e-05 A, and the C++ copy 7.4230e-05 A. ngspice itself accepts m = 0 and a negative `m`, so the Verilog-A stops the run with `$fatal` when `$mfactor` is not positive, as the C++ copy refuses it. ngspice prefixes the message with the instance name (`n1: eracm: the multiplier m = 0 is not positive`).

A per-width card without `w`, or with w = 0, is an error. The C++ copy throws a `std::runtime_error` that names the width. In the Verilog-A a `from` range cannot depend on `wref`, so the module calls `$fatal` for that case. The condition depends on parameters only, so OpenVAF evaluates it when ngspice sets up the instance, and ngspice prints the message, aborts the analysis and exits with status 1.

### Operating-point values

| Name | Unit | Value |
| --- | --- | --- |
| `ids` | A | current into the drain |
| `qg`, `qd`, `qs`, `qb` | C | terminal charges with overlap |
| `qi` | C | inversion charge, type-normalised sign |
| `ifwd`, `irev` | | forward and reverse levels from the source and drain voltages |
| `vdsat` | V | saturation voltage, 0 for zeta = 0 |
| `phit` | V | thermal voltage |
| `qjd`, `qjs` | C | junction charges on the drain and source, part of `qd` and `qs` |
| `cjd`, `cjs` | F | junction capacitances of the drain and source, the derivatives of `qjd` and `qjs` that the device stamps |

They are read in ngspice as `@n1[ids]` and so on, after a `save` of the same names. The C++ `capacitances` gives cgg = ∂Q_G/∂V_G, cgs = −∂Q_G/∂V_S and cgd = −∂Q_G/∂V_D as BSIM-CMG does, by forward differentiation through the same code, with the derivative of q taken from the implicit relation dq/dx = q/(1 + q).

## The paper's model and our additions

From "A Current-Based Model for the MOS Transistor" (sections 2 to 4 and Table I) we take the drain current I_D = I_S·(i_f − i_r), the relation (3.a) between charge and level, the source and drain voltage relation (6) with i_P = 3, V_P as a linear function of V_G with slope 1/n, and the Table I charges Q_I, Q_S, Q_D and Q_B. The Table I capacitances C_gs and C_gd follow from our Q_G as −∂Q_G/∂V_S and −∂Q_G/∂V_D.

The following are ours and are not in the paper:

- `ideality`, the factor m of φ_t. The paper's model has m = 1, and the extraction below reads m from the sweeps.
- `sigma`, the DIBL term in V_P, and `vdibl`, which bends it into an inverse sine of each terminal voltage.
- `zeta`, velocity saturation, with the ACM saturation charge q_dsat, the smooth limit of order `msat` and the current divided by 1 + zeta·u. A hard hold of the drain charge at q_dsat puts a step into C_gs where the drain charge meets q_dsat, and the smooth limit is used for that reason.
- `theta`, mobility reduction through 1 + theta·(q_hi + q_lo_eff)/2, and `gain`, a rise of the current with the channel charge through 1 + gain·(q_hi + q_lo_eff)/2. Together they give a factor that goes from 1 in weak inversion towards gain/theta in strong inversion.
- `lambda`, channel-length modulation through 1 + lambda·(vds − vdseff).
- `cgso` and `cgdo`, overlap and fringe charge.
- The source and drain junction charges from `as`, `ad`, `ps` and `pd`, with `cj`, `mj`, `pb`, `cjsw`, `mjsw` and `pbsw`. The paper treats the intrinsic device only.
- The constant term of Table I's Q_B is left out. It is singular at n = 1, and with n held constant it depends on no terminal voltage, so it moves no current.
- The length, fin and width scaling of I_S and C_ox, the solution of (6) by bracketed Halley steps, and the choice of the driving side from the voltages.
- In the C++ copy alone, `weak_slope`, the candidate of the weak-inversion study that lost. It is the slope factor of V_P(V_G) far below threshold, blended into n above it by a softplus of width n·φ_t. It is no card parameter, the card writer never writes it, and at 0 it leaves V_P as above.

Table I prints the last term of the Q_S numerator as 2(√(1 + i_f))³. The partition only sums to Q_I with 2(√(1 + i_r))³, that is 2B³, and the model uses 2B³. The check Q_S + Q_D = Q_I below holds to 1e-12 with it.

## Corners

Each corner has its own cards, fitted to the kit's BSIM-CMG cards of that corner (`7nm_TT.pm`, `7nm_FF.pm`, `7nm_SS.pm`) at the supply and temperature of the corner's kit Liberty headers (0.7 V and 25 C, 0.77 V and 0 C, 0.63 V and 100 C). The card values hold at the temperature of their fit, and only φ_t follows the simulator temperature, so a card is used at its own corner and no other.

Every voltage grid of the fit divides 0 to the rail into the whole count of steps nearest its nominal step and ends at the rail: the I-V grid (25 mV nominal, an even count so that the rail is a fitted point), the C-V grid (100 mV) and the V_G list of the V_S sweeps (25 mV from 0.15 V). At 0.7 V each grid is the one of the TT-only fit. The leakage guard of the extraction takes a crossing only if its current is 100 times the current 6 φ_t further along V_S (0.154 V at TT, 0.141 V at FF, 0.193 V at SS), each V_S sweep runs that far past V_G, and a crossing is looked for only up to V_S = V_G.

| Corner | Steps I-V / C-V / V_G | Crossings kept | Scale of is | Held-back I-V worst | C-V worst |
| --- | --- | --- | --- | --- | --- |
| tt | 28 / 7 / 22 | 23 of 23 on every card | 0.979 to 1.042 | 14.4 % (pmos_slvt) | 41.1 % (nmos_slvt) |
| ff | 30 / 8 / 25 | 26 of 26 on every card | 1.000 to 1.083 | 21.9 % (pmos_slvt) | 215 % (nmos_slvt) |
| ss | 26 / 6 / 19 | 20 of 20, 19 of 20 on pmos_slvt | 0.974 to 1.020 | 8.2 % (nmos_rvt, pmos_slvt) | 9.9 % (nmos_slvt) |

The figures are those of `reports/<corner>/extraction.md` from the main job. The worst I-V errors lie at V_G below 0.16 V, and the worst C-V error at FF is cgd of nmos_slvt with the gate at the rail, where BSIM-CMG's cgd dips to 4.4 aF. Neither moves a delay past 5 percent: every entry of the 72 Liberty files lies within 5 percent or 2 ps of the same cells run with the kit's cards (`reports/histograms.md`).

## SG13G2 devices

The same extraction and fit run on the SG13G2 low-voltage core devices, `sg13_lv_nmos` and `sg13_lv_pmos`, at the kit's typical corner: the `mos_tt` section of `cornerMOSlv.lib` with `psp103.osdi`, at 1.2 V and 25 C from the header of `sg13g2_stdcell_typ_1p20V_25C.lib`. Each deck places the device inside the kit's subcircuit at one finger (`x1 d g s b sg13_lv_nmos w=740n l=130n ng=1 m=1`), with the length and the finger width w/ng that most of its instances in `sg13g2_stdcell.spice` carry. The cards are per width, with `lref` = 130 nm and `wref` the finger width of the test device.

| Device | Test device | Instances at that length / finger width / all |
| --- | --- | --- |
| `sg13_lv_nmos` | w = 740 nm, l = 130 nm | 452 / 226 / 462 |
| `sg13_lv_pmos` | w = 1120 nm, l = 130 nm | 452 / 168 / 462 |

PSP 103 has no `didsdvs`. The decks read its operating point through the subcircuit path (`@n.x1.nsg13_lv_nmos[...]`) and take g_ms = gm + gds + gmb, g_mg = gm and g_md = gds, which come out positive under the mirror of the p-type device as well. Its `cgg`, `cgs` and `cgd` are intrinsic, so the C-V deck adds the overlap that PSP gives as `cgsol` and `cgdol`. The fit's ranges of `cox`, `cgso` and `cgdo` are 100 times those of one ASAP7 fin, and every other rule of the fit is that of ASAP7.

The extraction below is that of `reports/sg13g2/typ/extraction.md` from `eracm fit --kit sg13g2`, beside the R cards of `reports/tt/extraction.md`. The SG13G2 columns are those of the cards at 130 nm, the ASAP7 columns those of the paper's extraction at m = 1, which the ASAP7 cards keep.

| Figure | sg13_lv_nmos | sg13_lv_pmos | nmos_rvt (TT) | pmos_rvt (TT) |
| --- | ---: | ---: | ---: | ---: |
| Ideality m read (median of 43 or 23 sweeps) | 1.19 | 1.208 | 1.012 | 1.005 |
| m of the crossings | 1.19 | 1.208 | 1 | 1 |
| I_S (A) | 6.451e-07 | 7.569e-07 | 3.83e-07 | 1.907e-07 |
| I_S spread (max/min) | 1.28 | 1.167 | 1.037 | 1.012 |
| n from g_ms/g_mg | 1.144 | 1.178 | 1.016 | 1.028 |
| n from the V_P slope | 1.129 | 1.171 | 1.013 | 1.029 |
| V_T0 (V) | 0.4409 | 0.4312 | 0.3244 | 0.2904 |
| Crossings used / left out | 43 / 0 | 43 / 0 | 23 / 0 | 23 / 0 |
| Departure at i_f = 0.1 | 1.155 | 1.198 | 1.003 | 0.9984 |
| Departure at i_f = 1 | 1.178 | 1.203 | 0.9944 | 1.005 |
| Departure at i_f = 10 | 1.244 | 1.283 | 1.097 | 1.005 |
| Departure at i_f = 100 | 1.084 | 1.367 | 2.492 | 1.261 |
| Held-back I-V error, worst / median | 18.4 / 2.5 % | 32.6 / 1.8 % | 8.7 / 1.1 % | 10.7 / 0.96 % |
| C-V error, worst / median | 16.8 / 3.6 % | 23.7 / 4.3 % | 12.6 / 2 % | 9.9 / 1.2 % |
| Scale of is (last pass) | 0.9946 | 0.9371 | 1.001 | 1.011 |
| Parameters at a range limit | none | none | none | none |

The departure is taken against the paper's curve, with i_f = I_D/I_S at the I_S of the crossings at 1.5 m. Over m, which is the model's own curve in weak inversion, it is 0.97, 0.99, 1.05 and 0.91 on `sg13_lv_nmos`, so PSP's ratio follows m times the universal curve within 5 percent up to i_f = 10 and falls below it towards strong inversion. This departure from the paper's curve is PSP's and stays a finding of the extraction, as the model's n and m are constant.

| Playback, worst of 14 points | sg13_lv_nmos | sg13_lv_pmos |
| --- | ---: | ---: |
| gm/I_D | 0.25 % | 0.34 % |
| I_D | 1.42 % | 1.23 % |

`signoff/sg13g2.toml` holds the playback of both tables to 2 percent, gm/I_D and I_D (the figures above are from `signoff run signoff/sg13g2.toml --only spec` on the tree of the change that added the ideality; the table's V_G axis follows the extraction, so the points moved with it), and its planted fault `per_fin_sg13g2_decks` places the device as an ASAP7 fin (`l=130n nfin=1`), which the kit's subcircuit takes at its default width of 350 nm.

## Weak inversion and drive

PSP 103 does not follow the paper's model in weak inversion. On `sg13_lv_nmos` at V_D = 0.05 V its gate slope factor 1/(φ_t d ln I_D/dV_G) is 1.43 from V_G = 0.1 to 0.3 V (1.50 on `sg13_lv_pmos`), while g_ms/g_mg at the crossings gives n = 1.14 (1.18), and I_F/(φ_t g_ms) tends to about 1.19 at small i_f where the paper's curve tends to 1. One n cannot carry both slopes. The cards fitted with the paper's model alone pulled n and V_T0 away from the extraction to follow weak inversion (1.197 and 0.481 V against 1.142 and 0.407 V) and gave 0.71 to 0.91 of PSP's current with the gate at the rail, while zeta, theta and lambda sat at their lower limits. We added a weak-inversion term chosen by a study, and two terms that restore the drive at the rail.

### The ideality in the extraction

The ideality m is read on every V_S sweep as I_F/(φ_t g_ms) over the universal curve (1 + √(1 + i_f))/2 at i_f = 0.1, with i_f = I_D/I_S. A sweep gives a reading only where V_DS = V_D − V_S is at least 5 φ_t there and the point passes the leakage guard (its current at least 100 times that 6 m φ_t further along V_S). The V_DS rule keeps the reverse current out: on `pmos_slvt` at SS the sweep at V_G = 0.63 V reaches i_f = 0.1 at V_DS = 34 mV, where the ratio reads 0.69, and 0.99 to 1.03 on the sweeps at low V_G. m is the median of the readings, and at least 10 are needed. The crossings are then taken where I_F/(m φ_t g_ms) is 1.5, with the guard at 6 m φ_t, and I_S and m are solved together, since each reading is taken against I_S: the crossings at m, I_S, the readings at that I_S and their median as the next m, until m moves by less than 1e-9, in at most 20 passes. A median above 1.5 is an error, and every V_S sweep runs 6·1.5 φ_t past V_G, so that every guard point lies inside it.

The fit solves the card's m with is, n and vt0, so that the model's own readings return the measured m. The symmetric DIBL term lowers the model's source slope, so the card's m comes out below the measured one, at about m·(1 − sigma/n). A kit that holds m at 1 takes its crossings at 1.5 and keeps the card's m at exactly 1, and its readings are only reported. The readings stop at 5 φ_t of V_DS and not at 5 m φ_t, as the plan gives the rule, so a reading next to that limit carries a reverse current of about e^(−5/m) of I_F and reads about 1.5 percent low at m = 1.2. The medians of the SG13G2 devices come from sweeps far from it.

### Study of the weak-inversion term

`eracm weak-inversion-study` (`make weak-study`, `reports/weak_inversion_study.md`) fits each card with each of three terms and otherwise with its kit's rules: none, the paper's model; ideality, m as above; and gate slope, which keeps m = 1 and fits `weak_slope` of the C++ copy, a slope factor of V_P(V_G) far below threshold that blends into n above it. The table gives the held-back I-V errors and the errors at the test device's three delay bias points of the I-V grid (gate and drain at the rail, gate at the rail with the drain at half, gate at half with the drain at the rail), as eracm over the kit's model minus 1. On SG13G2 every term runs with the drive terms below.

| Term | Card | Held-back worst / median | Rail, rail | Rail, half | Half, rail | At a limit |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| none | sg13_lv_nmos | 62.0 / 3.25 % | +3.23 % | +1.05 % | +1.70 % | none |
| none | sg13_lv_pmos | 77.7 / 4.82 % | +9.38 % | −1.72 % | +1.53 % | vdibl |
| ideality | sg13_lv_nmos | 18.4 / 2.55 % | +3.16 % | +0.75 % | +1.97 % | none |
| ideality | sg13_lv_pmos | 32.6 / 1.84 % | +4.11 % | −0.75 % | +0.04 % | none |
| gate slope | sg13_lv_nmos | 15.7 / 2.81 % | +4.99 % | −0.08 % | +1.81 % | is scale |
| gate slope | sg13_lv_pmos | 20.4 / 2.17 % | +6.32 % | −0.67 % | −2.23 % | is scale |

The ideality gives the lowest held-back median on both devices and the only set of bias points within 5 percent on both, so the SG13G2 cards carry it. The gate slope gives lower worst errors, which lie in weak inversion on exchanged points, but it ends with the scale of is at its bound and misses 5 percent at the rail on `sg13_lv_pmos`.

On the six ASAP7 cards at TT the ideality reads 1.006 to 1.013, and neither candidate moves the fit by much. Against none, the ideality moves the held-back median by −0.07 to +0.40 points and the worst by −4.4 to +2.0 points, the gate slope the median by −0.23 to +0.09 points and the worst by −3.2 to +1.2 points, and no delay bias point moves by more than 0.45 points under either. The ASAP7 cards therefore keep the paper's model (m held at 1, no weak slope), and their parameters and every ASAP7 Liberty number stay as they were.

### Drive at the rail

With the ideality alone, in trial fits of the 130 nm devices with switches outside the project, the bias points came to +2.4, +6.3 and +5.5 percent on `sg13_lv_nmos` and +5.5, −1.8 and +3.0 percent on `sg13_lv_pmos`, with zeta, theta and lambda again at their lower limits and the current at V_G = 1.2 V and V_D = 0.1 V 15 percent low. Holding n and V_T0 within 0.15 of the extraction instead of solving them left +5.9 percent at the gate at half. We did not try a series resistance, since it lowers the linear region most, where the card was already low. Two things were missing.

- PSP's barrier lowering flattens with the drain voltage. In weak inversion its current grows about as (V_D + 0.2 V)^0.9, not exponentially, from 0.25 of its value at 1.2 V at V_D = 0.1 V to 0.60 at 0.6 V. A linear sigma that follows the low drains overshoots the high ones, and the core then moves V_T0 up, which costs current at low V_DS. `vdibl` bends the DIBL into an inverse sine.
- PSP's current rises faster with the gate in strong inversion than the model's, relative to the crossings at i_f = 3 that pin the core. `gain` lets the current rise with the channel charge, and `theta` bounds that rise.

With both, the cards meet the bias points of every device geometry of the seven cells within 5 percent (below). Neither term is used on ASAP7, whose cards pass every gate without them.

### Parameter limits of each kit

Each fitted parameter moves on a logistic inside its range, in its logarithm where it must stay positive. A parameter that ends within 1 percent of an end of its range (of the logarithm where the range is logarithmic) is listed in the extraction report as at a range limit.

| Parameter | ASAP7 | SG13G2 | Reason |
| --- | --- | --- | --- |
| `ideality` | held at 1 | read from the sweeps, at most 1.5 | ASAP7 reads 1.006 to 1.013 and gains nothing by it in the study. 1.5 is past every reading of both kits and sets the length of the sweeps. |
| `sigma` | 1e-5 to 0.5 | 1e-5 to 0.5 | DIBL of both kits lies between 0.01 and 0.1. |
| `vdibl` | held at 0 | 0.02 to 5 V | Below 0.02 V the inverse sine is a logarithm from a few φ_t, above 5 V it is linear over the rail. |
| `zeta` | 1e-4 to 50 | 1e-4 to 50 | velocity saturation from none to full within the rail |
| `theta` | 1e-4 to 50 | 1e-4 to 50 | mobility reduction from none to a factor of 50 at q = 1 |
| `gain` | held at 0 | 1e-5 to 5 | from none to a rise of 5 per unit charge, bounded by theta at high charge |
| `lambda` | 1e-4 to 10 | 1e-4 to 10 | output conductance from none to 10 per volt |
| `msat` | 1 to 20 | 1 to 20 | from the softest limit to one close to a hard one |
| `cox` | 1e-18 to 1e-15 F | 1e-16 to 1e-13 F | the test device: one 20 nm fin, or one finger of about a micrometre |
| `cgso`, `cgdo` | 1e-20 to 1e-16 F | 1e-18 to 1e-14 F | as cox |
| scale of is | 0.9 to 1.1 | 0.9 to 1.1 | the last pass trades I_S at i_f = 3 for the switching region (Scale of I_S in the fit) |

At the end of the SG13G2 fit no parameter of the four cards is at a limit.

### A card per length

The seven SG13G2 cells use l = 130 nm and 150 nm (`sg13g2_o21ai_1`). Each device has one card per length: the card at the test device's length keeps the device's name, and `sg13_lv_nmos_l150` and `sg13_lv_pmos_l150` are fitted at one finger of 150 nm with the most frequent finger width at that length (740 and 1120 nm). A device line's `l` picks its card (`kit::planar_card`), and a length with no card is an error that names the cell and the device line. The gm/I_D tables stay those of the 130 nm test devices. The planted fault `card_130_for_150` of `signoff/sg13g2.toml` gives the 150 nm devices the 130 nm card. One run of the patch gave −9.4, −11.7 and −27.9 percent at the three bias points of `lv_n_w740_l150_ng1` and +10.4, +2.9 and +8.3 percent on `lv_p_w1120_l150_ng1`.

### Drain current of every geometry

`eracm fit --kit sg13g2` runs every device geometry of the seven cells (w, l, ng) in PSP and with its card through the compiled model, at V_G = V_D = 1.2 V, at V_G = 1.2 V with V_D = 0.6 V and at V_G = 0.6 V with V_D = 1.2 V, and writes the table at the end of `reports/sg13g2/typ/extraction.md`. `eracm drive-playback` runs the same decks with the sign-off's model header, and the spec row `drive_worst` of `signoff/sg13g2.toml` holds the worst error of the geometries that its command holds to the specification's 5 percent. All nine are held. A geometry that missed would be left out of the row and stand in `signoff/pending` with its error and cells, and a held geometry never leaves the row. From the fit of this change:

| Geometry | Cells | Rail, rail | Rail, half | Half, rail |
| --- | --- | ---: | ---: | ---: |
| lv_n_w640_l130_ng1 | xnor2_1 | +4.19 % | +2.14 % | +4.46 % |
| lv_n_w740_l130_ng1 | inv_1, buf_4, nand2_1, nand3_1, a22oi_1, xnor2_1 | +3.16 % | +0.78 % | +1.97 % |
| lv_n_w2960_l130_ng4 | buf_4 | +3.16 % | +0.78 % | +1.97 % |
| lv_n_w740_l150_ng1 | o21ai_1 | +3.24 % | +0.77 % | +1.73 % |
| lv_p_w840_l130_ng1 | xnor2_1 | +3.75 % | −1.34 % | +2.44 % |
| lv_p_w1120_l130_ng1 | inv_1, nand2_1, nand3_1, a22oi_1, xnor2_1 | +4.12 % | −0.69 % | +0.04 % |
| lv_p_w1680_l130_ng2 | buf_4 | +3.75 % | −1.34 % | +2.44 % |
| lv_p_w4480_l130_ng4 | buf_4 | +4.12 % | −0.69 % | +0.04 % |
| lv_p_w1120_l150_ng1 | o21ai_1 | +3.83 % | −0.86 % | +1.21 % |

The figure has a second simulation in `DriveNgspice.OneBiasOfEachTypeAgainstAPlainDeckAndTheCppModel`: at one bias of each type, the drive deck's PSP current equals that of a plain deck with the node voltages written out (the p-type device with its source at the rail), and its card current that of the C++ copy at the same bias and size, each within 1e-6. The comparison, the table's mark past the limit, the reader of the runs and the bench's refusals have tests of their own in `tests/drive/`.

PSP's current per finger is the same with 2 and 4 fingers as with one, so the cards' per-width scaling carries the fingers exactly. The margin is smallest on the 640 nm n-type device of `sg13g2_xnor2_1`, 0.54 points at the gate at half, whose current per width in PSP is about 1 percent below that of the 740 nm test device, and on the 1120 nm p-type device with gate and drain at the rail, 0.88 points.

The fit is still weak in deep weak inversion: the worst held-back errors, 18 and 33 percent, lie at V_G = 0.2 V on exchanged points with V_S below 0.05 V, where the current is below a microampere. The leakage of the cells will need the terms of its own release.

### Junctions of the SG13G2 cards

PSP 103 in the kit runs its JUNCAP2 junctions with `swjuncap` = 3, which takes each side's area from `as` or `ad`, an STI-edge perimeter of `ps` or `pd` less the gate width, and a gate-edge perimeter of the gate width, each with its own zero-bias capacitance, built-in voltage and grading. Our model has an area and a perimeter part (Junctions above), so the fit takes the gate-edge part up into the two. The fit reads PSP's own junction capacitances (`cjd`, `cjs`) on a device of the card's test size whose drain carries the `ad` and `pd` of the most frequent single-finger line of that size in the cells and whose source has the same area and twice the perimeter, so that the two sides tell the area and perimeter parts apart. Drain, gate and source sit at the rail and the body is swept from 0.3 V forward to 1.2 V reverse in 10 mV steps (`decks/junction_cv.sp`). The sweep runs on the body because PSP's `cjd` reports the source junction once V_DS is negative. With source, gate and body of the fit device at 0 V and the drain at 0.3 V forward, `cjd` read 3.6623e-16 F, the source's capacitance at 0 V, while the body sweep gives the drain 3.7924e-16 F there (`JunctionDeckNgspice.BodySweepSeesTheForwardRiseThatADrainSweepHides`). The six parameters are fitted by Levenberg-Marquardt on the relative capacitance error of both sides at every bias, from cj and cjsw solved at 0 V. The cards at 150 nm get the same values, since the junctions do not depend on the length.

| Card | cj (F/m²) | mj | pb (V) | cjsw (F/m) | mjsw | pbsw (V) | Worst / median error | Charge error to the rail |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| `sg13_lv_nmos` | 1.012e-3 | 0.2945 | 0.5983 | 2.591e-11 | 0.2635 | 0.659 | 0.40 / 0.063 % | 0.017 % |
| `sg13_lv_pmos` | 8.71e-4 | 0.3434 | 0.5903 | 3.286e-11 | 0.2955 | 1.52 | 0.74 / 0.074 % | 0.037 % |

The worst points lie at 0.3 V forward on the source side, where the straight-line continuation above pb/2 meets PSP's forward capacitance least well. No parameter is at a limit of its range.

The same bench as the drive (`eracm drive-playback`, and `eracm fit --kit sg13g2` for the table at the end of the extraction report) runs the drain junction of every device geometry with the `ad` and `pd` of its device lines, in PSP and through the compiled model with its card, and compares the capacitance at 0 V and at the rail and the charge from 0 V to the rail. The charge at 0 V is 0 in both models by definition. The spec row `junction_worst` of `signoff/sg13g2.toml` holds the worst to the specification's 5 percent over the geometries that `--held-junctions` names, under the rule of the drive row: a geometry that missed would stand in `signoff/pending` with its error and cells, and a held geometry never leaves the row. All nine are held. From the fit of this change:

| Geometry | ad (µm²), pd (µm) | C(0 V) | C(1.2 V) | Q(0 to 1.2 V) |
| --- | --- | ---: | ---: | ---: |
| lv_n_w640_l130_ng1 | 0.2176, 1.96 | +0.06 % | +0.14 % | −0.02 % |
| lv_n_w740_l130_ng1 | 0.2516, 2.16 | +0.07 % | +0.15 % | −0.02 % |
| lv_n_w2960_l130_ng4 | 0.5624, 4.48 | −0.84 % | −0.79 % | −1.00 % |
| lv_n_w740_l150_ng1 | 0.2516, 2.16 | +0.07 % | +0.15 % | −0.02 % |
| lv_p_w840_l130_ng1 | 0.2856, 2.36 | +0.01 % | +0.17 % | −0.05 % |
| lv_p_w1120_l130_ng1 | 0.3808, 2.92 | +0.01 % | +0.22 % | −0.04 % |
| lv_p_w1680_l130_ng2 | 0.3192, 2.44 | +0.89 % | +2.88 % | +1.76 % |
| lv_p_w4480_l130_ng4 | 0.8512, 6 | +0.91 % | +3.02 % | +1.83 % |
| lv_p_w1120_l150_ng1 | 0.3808, 2.92 | +0.01 % | +0.22 % | −0.04 % |

The devices with several fingers miss most, because their gate width is large against their STI edge (2.96 µm of gate edge against 1.52 µm of STI edge on `lv_n_w2960_l130_ng4`), and the gate-edge part, which the fit spreads over area and perimeter at the single-finger ratio, grades differently from both. A drain junction takes 0.27 to 0.93 fF at 0 V, against about 1.4 fF of gate-drain capacitance at V_G = 0 on the 2.96 µm device.

The figure has a second simulation in `DriveJunctionNgspice.OneDeviceLineAgainstAHandCalculationAndPsp`, on the line `XN1` of `sg13g2_buf_4` (w = 2.96 µm, ng = 4, ad = 0.5624 µm², pd = 4.48 µm) at 1.2 V reverse. The hand calculation from the committed card gives C = 4.9999e-16 F and Q = 6.8564e-16 C, and the compiled model's `cjd` and `qjd` equal them to 1e-6. An AC analysis at 1 MHz with the device off, reading the body current, gives 5.0397e-16 F in PSP (its own `cjd` is 5.0398e-16 F) and 4.9999e-16 F with the card, −0.79 percent. The planted fault `junction_perimeter_dropped` compiles the model without the perimeter part, and one run of its patch gave −17.6 to −19.4 percent on the n-type and −20.3 to −27.6 percent on the p-type drain junctions.

## Scale of I_S in the fit

The fit moves the short-channel terms and the capacitances against the weighted I-V and C-V grids, and at every trial it solves the core (`is`, `n`, `vt0`) so that the extraction on the model returns BSIM-CMG's I_S, n and V_T0. The extraction pins the current at i_f = 3 on the V_S sweeps. Our terms cannot carry that level and the saturation current of the switching region at once. With the core held, the p-type cards at FF stayed 3 to 6 percent low at V_G near half the rail with V_D past half the rail, while their rail points pulled the other way. A slow input ramp switches a cell where its pull-up and pull-down currents cross in that region. In the FF fit without the last pass, the DC switching point of INVx1_ASAP7_75t_SL fell 2.3 mV below BSIM-CMG's (0.3616 V against 0.3640 V) and its peak gain was 10 percent high, and 267 entries of the SL tables and 2 of NAND3xp33_ASAP7_75t_L, all at input slews of 160 to 320 ps, missed 5 percent and 2 ps.

After the outer loop has matched the extraction, a last pass of the same fit adds a scale of `is` to the free terms and holds `msat` at the value of the earlier passes. The scale starts from 1 and stays between 0.9 and 1.1 (`scale_low`, `scale_high` in `src/fit/fit.h`). With `msat` also free, the FF fit of nmos_slvt ended with `msat` at its upper bound of 20, a worst held-back I-V error of 20.2 percent with a median of 4.3 percent, and 104 misses in the SL tables at FF, while a start of the scale that differed by rounding led to a fit with none. The core is still solved for the extraction's targets at each trial and then multiplied by the scale, so the extraction on the final card returns n and V_T0 and returns I_S times the scale. Each parameter file and extraction report gives the scale and the extraction on the model before and after the pass. A scale within 1 percent of a bound is listed among the parameters at a range limit. The rule is the same for every card and corner.

With the pass, the FF card of pmos_slvt comes within 0.3 percent of BSIM-CMG at V_G = 0.385 V and V_D = 0.33 to 0.41 V, where it was 2 to 3 percent low, and the switching point of INVx1_ASAP7_75t_SL is 0.3634 V with a peak gain 3.8 percent above BSIM-CMG's.

We ran `eracm all` on the 24 cells at each corner with and without the pass (main jobs of 3208456 and of the merge that brought the pass in) and compared every entry of every delay and transition table of every timing group with the same cells run with the kit's BSIM-CMG cards. A miss is an entry past both 5 percent and 2 ps, counted as `eracm report` counts them in `reports/histograms.md`. The worst is the largest relative error among entries more than 2 ps apart, from a comparison script of the same files that is not part of the project, because the report's worst of a flavour is an entry of a few tenths of a picosecond.

| Corner | Flavour | Misses without | Worst without | Misses with | Worst with |
| --- | --- | ---: | ---: | ---: | ---: |
| TT | R | 0 | +2.42 % | 0 | +2.43 % |
| TT | L | 0 | −2.63 % | 0 | +2.29 % |
| TT | SL | 0 | −4.39 % | 0 | −3.78 % |
| FF | R | 0 | +2.76 % | 0 | −1.84 % |
| FF | L | 2 | +5.90 % | 0 | −3.69 % |
| FF | SL | 267 | +16.45 % | 0 | −4.98 % |
| SS | R | 0 | +2.04 % | 0 | +2.05 % |
| SS | L | 0 | +2.00 % | 0 | +1.97 % |
| SS | SL | 0 | −3.59 % | 0 | −3.17 % |

The scales of the last pass are 0.979 to 1.042 at TT, 1.000 to 1.083 at FF and 0.974 to 1.020 at SS, none at a bound.

The unit tests are `Fit.LastPassScalesIsToTheGrid`, `Fit.ScaleJustPastEitherBoundEndsAtTheLimit` and `Bsimcmg.FitOfTheRCards`. The first uses a grid whose currents are 1.05 times those of the device behind its V_S sweeps, so the extraction pins the core at the device's I_S. The scale comes within 5e-3 of 1.05 and the worst held-back error falls to 1.2 percent (the test holds it below 2 percent, since msat stays at the value of the earlier passes; the case as first written asked for 1 percent and stands as a listed miss, `Fit.LastPassScaleRecoversTheGridToOnePercent`), while it stays above 3 percent with the pass switched off. The second takes factors of 1.1·1.02 and 0.9/1.02, and each fit ends on its bound and lists the scale. The third holds the extraction before the pass to the tolerance of the outer loop and the extraction after it to the scale.

## Pin capacitance

The `rise_capacitance` and `fall_capacitance` of every input come from the Table I charges of the fitted cards. For each side state of the pin, that is each level of the other inputs, a transient of the cell ramps the pin in 20 ps (10 to 90 percent, an index point of every cell and the input transition of the timed paths) into the cell's smallest index load, with the eracm cards. At the start of the run, where the pin crosses each slew threshold of the kit's header (10 and 90 percent), at the input threshold (50 percent) and at the end of the run we read the voltage of every net that the pin's charge needs, with the netlist's resistors shorted, and form the charge on the pin's net (`src/cell/capacitance.cpp`):

- the gate charge Q_G of every device whose gate is on the net, from the C++ copy of the model, in three parts: the channel part −(Q_I + Q_B), cgso·nfin·(V_G − V_S) and cgdo·nfin·(V_G − V_D);
- C·(V_pin − V_other) of every netlist capacitor with one end on the net and the other off it.

The charge over the voltage is taken over the whole swing (to the end of the run, once the output has settled), up to the input threshold, up to the last slew threshold that the pin crosses, and between the two slew thresholds, for a rising and a falling input. The netlist's resistors on the pin's net are a few tens of ohms against well under a femtofarad, so shorting them moves these figures by far less than the check below resolves.

A stack node that floats with the pin at its starting level is given, by `.ic`, the rail that it reaches with the pin at the other level, where it last connected. A node that floats at both levels of the pin has no such rail and takes the operating point that the leakage of the off devices gives. Among the eight cells this happens once, on NAND3xp33 pin B with A = C = 0, where both stack nodes sit between off devices. On NAND3xp33_ASAP7_75t_R at TT that state is the worst of pin B in no figure (0.2532 fF rising and 0.3237 fF falling over the whole swing, against 0.4619 and 0.4489 fF with A = C = 1, from `eracm pin-check` on that cell), so the Liberty value of pin B does not rest on that operating point.

### Definition

The Liberty files carry definition G: the charge up to the input threshold over the threshold voltage, moved seven tenths of the way to the charge over the whole swing over the supply, each in the pin's worst side state, on each pin and edge (`liberty_definition` in `src/cell/capacitance.h`). Twelve definitions were studied on every timed path of the adder, c17, the multiplexer, the fanout-of-four chain of INVx1 and the seven fanout-of-four chains of multi-input cells, in every flavour and at every corner (`reports/pin_capacitance.md`, written by `eracm capacitance-study` in the main job). The delay tables are the same in all of them, and Yosys maps each design onto each definition's libraries of TT.

| Definition | Charge | Paths beyond 10 % | Worst path error | Most optimistic path error |
| --- | --- | ---: | ---: | ---: |
| A | over the whole swing, worst side state | 186 | +19.03 % | −1.96 % |
| B | up to the input threshold over the threshold voltage, worst side state | 104 | −22.49 % | −22.49 % |
| C | up to the input threshold, median side state | 130 | −31.06 % | −31.06 % |
| D | up to the last slew threshold that the pin crosses, worst side state | 119 | −19.03 % | −19.03 % |
| E | between the slew thresholds, worst side state | 147 | +19.85 % | −18.25 % |
| F | B moved half way to A | 68 | +16.40 % | −12.22 % |
| G | B moved seven tenths of the way to A | 102 | +17.45 % | −8.11 % |
| H | over the whole swing, median side state | 126 | −29.35 % | −29.35 % |
| I | over the whole swing, median of the side states that switch the output | 186 | +19.03 % | −1.96 % |
| J | up to the input threshold, median of the side states that switch the output | 106 | −22.49 % | −22.49 % |
| K | up to the last slew threshold, median of the side states that switch the output | 114 | −19.03 % | −19.03 % |
| L | between the slew thresholds, median of the side states that switch the output | 136 | +19.85 % | −18.25 % |

The count is of paths and input edges over every design, flavour and corner (882 in all). The rule takes the definition with the fewest paths beyond 10 percent, then the smallest worst error in either sign, unless it makes a path optimistic by more than 10 percent, and the study command fails when its choice differs from the definition that the Liberty files carry. F has fewer misses than G but leaves the INVx1 chain at −12.22 percent and the NAND3xp33 A chain at −10.68 percent (R at SS). The worst side state of a pin is one in which the output switches, so A and I give the same figures on nearly every pin: the median ratio of I to A is 1.000 in every flavour and corner. Against A, the median pin capacitance of G is 0.922 to 0.950 of a flavour and corner.

Worst path error of each design over every flavour and corner, with the flavour and corner:

| Design | A | B | F | G | H |
| --- | ---: | ---: | ---: | ---: | ---: |
| adder4 | +9.40 % (R ff) | −11.23 % (R ss) | +6.68 % (R ff) | +7.51 % (L ff) | +7.05 % (R ff) |
| c17 | +19.03 % (SL tt) | +14.31 % (SL ff) | +16.40 % (SL tt) | +17.45 % (SL tt) | +19.03 % (SL tt) |
| mux4 | +16.30 % (L ff) | +11.52 % (L ff) | +13.91 % (L ff) | +14.86 % (L ff) | +14.19 % (L ff) |
| fo4 | +2.59 % (SL tt) | −22.49 % (R ss) | −12.22 % (R ss) | −8.11 % (R ss) | +2.59 % (SL tt) |
| fo4_nand3_a | +4.12 % (SL tt) | −22.13 % (R ss) | −10.68 % (R ss) | −6.11 % (R ss) | −29.35 % (SL ff) |
| fo4_nand3_b | +5.07 % (SL tt) | −15.32 % (R ss) | −6.87 % (R ss) | −3.49 % (R ss) | −17.90 % (R ss) |
| fo4_nand3_c | +4.23 % (SL tt) | −12.28 % (R ss) | −5.37 % (R ss) | −2.61 % (R ss) | −12.03 % (R ss) |
| fo4_oai21_a1 | +5.94 % (SL tt) | −13.21 % (R ss) | −5.46 % (R ss) | −2.35 % (R ss) | −15.13 % (R ss) |
| fo4_oai21_b | +5.54 % (SL tt) | −13.00 % (R ss) | −5.58 % (R ss) | −2.60 % (R ss) | +5.46 % (SL tt) |
| fo4_maji_a | +6.57 % (SL tt) | −20.12 % (R ss) | −8.57 % (R ss) | −3.95 % (R ss) | −10.12 % (R ss) |
| fo4_nand2_a | +3.49 % (SL tt) | −15.42 % (R ss) | −7.27 % (R ss) | −4.00 % (R ss) | −6.54 % (R ss) |

The chains hold seven gates of one cell on one pin, the other inputs tied so that the output follows it, each output also on the same pin of three more gates (`tests/cases/designs/fo4_*.v`). c17's and the multiplexer's worst figures are listed misses (see the limits below). Over the paths that the gate holds, the adder, the multiplexer less its listed misses, the INVx1 chain and the chains of NAND3xp33 A and OAI21xp5 A1, the worst error with G is +9.71 percent in R (ss), +9.41 percent in L (ff) and +9.96 percent in SL (ff) (`reports/paths.md` of the main job). No timed path of any design is optimistic by more than 8.11 percent.

Limits of the definition that the study showed:

- An NLDM table has one load for the delay and for the output transition, and a pin has one figure an edge. A receiver takes much of its charge after the input threshold, as its channel forms and its output swings against its gate. In a fanout chain that charge arrives within the driver's edge and slows it beyond 50 percent, so the charge up to the threshold (B) hands each stage too short an edge: the chains were −12.18 to −22.49 percent with B (INVx1) and down to −22.13 percent (NAND3xp33 A). On a lightly loaded stage into a receiver whose own output carries a heavy load, the charge arrives after the driver's edge, and any figure that counts it lengthens the driver's delay and slew. No one figure serves both: the least error of the twelve definitions on each listed miss is B's or C's, and both are optimistic past 10 percent on the chains.
- A pin whose output switches in one side state alone takes its switching charge in that state only, so a median over the side states leaves it out. With H the NAND3xp33 A chain was −26.58 to −29.35 percent and the OAI21xp5 A1 chain −13.25 to −15.13 percent. G takes the worst state, in which the output switches.
- With G, c17's paths from N3 and N6 through NAND2xp5, whose output drives OAI21xp5 B and AOI22xp5 B2, miss by up to +15.80 percent (n3_n19_n23, rising input, L at ff). On that path at R ff one OpenSTA `report_checks` gives stages of 11.66, 8.43 and 12.40 ps and the path's BSIM-CMG deck, with a crossing measured on every net, 9.74, 7.33 and 11.15 ps, and the OAI21xp5 output's slew is 14.11 ps against 8.6 ps: INVx1 drives the 2.88 fF output, and its charge after its threshold arrives after that edge. The multiplexer's sel0_y (rising input) and sel0_lower_y at each level of the other pair (falling input) miss at L ff alone, by +10.37 to +10.45 percent. They stand in `signoff/pending` as listed misses.
- Reconvergence in the multiplexer and in c17: the input reaches one gate twice, so a side input switches with the timed one and no vector holds it. OpenSTA times the slower of the arcs whose `when` it cannot decide, and no table holds both states. These paths stand in `signoff/pending` as listed misses with their errors and stay out of the gate, and c17 stays out of the gate whole.
  - c17 n3_n22: N3 reaches AOI22xp5 on A1 and, through NAND2xp5, on B2. OpenSTA times the A1 arc of B2 = 1, which ngspice reproduces with B2 held at the supply (`PathsC17.B2SwitchesWithA1OnN3N22`). With G it misses in 17 of its 18 entries, by up to +17.45 percent.
  - mux4 sel[0] with sel[1] = 1: y is OAI21xp5 `_16_` with A1 = sel[1] = 1, B from the upper pair and A2 from the lower pair, which switches with sel[0] when d[1] differs from d[0]. OpenSTA keeps the slower B arc of A1 and not A2. With G the paths with the lower pair at 10 and 01 miss in 37 of 72 path, edge, flavour and corner entries, by up to +14.86 percent (sel0_y_other_10, falling input, L at ff). The paths with sel[1] = 0 hold A1 of `_16_` at 0.

### Checks

| Check | What runs | Bound | Last result |
| --- | --- | --- | --- |
| Second simulation | `eracm pin-check` on OAI21xp5_ASAP7_75t_R at TT: 3 pins, 4 side states, both edges, over the whole swing, up to the threshold, up to the last slew threshold and between the slew thresholds, against the charge drawn from the pin's source in a second transient of the same cell (`make test`) | 2 percent | 96 figures, worst +1.094 % (A1, A2 = 0, B = 1, falling, up to the threshold) |
| Second simulation, CI sample | the same on every cell of the CI sample at the corner where the sample builds it, with the committed cards (`make pin-check` in `make test`) | 2 percent | every figure within the bound; the worst of each cell is below |
| Charge at one bias | `PinCharge.OneBiasAgainstAHandCalculation`: pin A of a NAND3 with a parasitic network, the model's gate charges and four capacitors summed in the test | 1e-12 relative | passes |
| Whole swing at the rails | `PinCapacitance.InverterWholeSwingAgainstTheModelAtTheRails`: INVx1_ASAP7_75t_R pin A against the model's gate charges at the two rails and the netlist capacitors | 0.5 percent | passes; the same sum without the output's swing misses |
| Planted fault | `gate_drain_charge_dropped`: the computation leaves out cgdo·nfin·(V_G − V_D) | must miss the second simulation | 48 of 48 figures miss, worst −24.6 % (one run of the patch before its entry was written) |

The worst figure of each cell of the CI sample, from `make pin-check` in `make test` on the tree of the change that added the slew-threshold figures, was in every case the charge up to the threshold on a rising input:

| Corner | Cell | Figures | Worst |
| --- | --- | ---: | ---: |
| tt | INVx1_ASAP7_75t_R | 8 | +0.417 % |
| tt | INVx1_ASAP7_75t_L | 8 | +0.537 % |
| tt | INVx1_ASAP7_75t_SL | 8 | +0.560 % |
| tt | NAND2xp5_ASAP7_75t_R | 32 | +0.851 % |
| tt | NAND2xp5_ASAP7_75t_L | 32 | +0.999 % |
| tt | NAND2xp5_ASAP7_75t_SL | 32 | +0.720 % |
| tt | NAND3xp33_ASAP7_75t_R | 96 | +0.715 % |
| tt | BUFx4_ASAP7_75t_R | 8 | +0.296 % |
| ff | INVx1_ASAP7_75t_R | 8 | +0.525 % |
| ff | NAND2xp5_ASAP7_75t_R | 32 | +0.979 % |
| ss | INVx1_ASAP7_75t_R | 8 | +0.380 % |
| ss | NAND2xp5_ASAP7_75t_R | 32 | +0.860 % |

The sign-off compares pin capacitance with its own charge over the swing within a factor of 1.35, and notes the comparison as rough. Every pin of the written files is within it in the sign-off's arcs check. The second simulation above holds our figures to 2 percent.

## Limits

- With n constant and the Q_B constant left out, the intrinsic C_gg = ∂Q_G/∂V_G equals (C_gs + C_gd)/n at sigma = 0. Table I gives C_gg = C_gs + C_gd + ((n − 1)/n)·(C_ox − C_gs − C_gd), which is larger by the depletion term ((n − 1)/n)·C_ox, about 2 percent of C_ox at n = 1.02. A Q_B with constant n and without its constant term does not give that part of Table I's C_gb. This stands as a listed miss (see the tests), and the gate capacitance is short by that term in every operating region until Q_G carries it. BSIM-CMG itself shows almost no gate-bulk part: for `nmos_rvt` at V_G = V_D = V_S = 0 it gives cgg = 2.256e-17 F and cgs = cgd = 1.128e-17 F, so the fit of cgg, cgs and cgd loses little by the missing term.
- Gate leakage, GIDL and junction currents are not modelled, so no leakage power is claimed from this model.
- Only φ_t follows the temperature. The card values hold at the temperature at which they were fitted.

## Tests

The unit tests are in `tests/model/` and run as `test_model`. Every invariant test uses cards with all short-channel terms switched on (is near 4e-7 A, n near 1.02, vt0 near 0.25 V, cox near 5e-17 F, cgso = cgdo near 1e-17 F, sigma near 0.03, zeta near 0.3, theta near 0.05, lambda near 0.1, msat 3 and 4), one n-type and one p-type. The figures below are from the last run of the test binary.

| Test | What runs | Result |
| --- | --- | --- |
| Source-drain exchange, C++ | 3,078 bias points, both types, including V_DS = 0 and V_DS = 1 nV | I_D flips sign exactly at every point |
| Charge partition | 2,432 bias points, both types, overlap zero | Q_S + Q_D = Q_I to 1e-12 relative |
| Charge sum | the same grid with overlap | four terminal charges sum to zero to 1e-12 of their magnitudes |
| Pinch-off current | x_s = 0, deep saturation, zeta = sigma = theta = lambda = 0, l = 24 nm, nfin = 3 | I_D = 3·I_S to 1e-9, both types |
| Pinch-off charges | x_s = x_d = 0 with every term on | Q_I = −C_ox·n·φ_t, Q_S = Q_D = Q_I/2 plus overlap, to 1e-12 |
| Saturation voltage | q_hi = 1, zeta = 0.3 | vdsat equals the ACM formula to 1e-12, q_lo_eff within 1e-4 of q_dsat in deep saturation |
| Table I C_gs, C_gd | V_DS = 0.3 V, zeta = sigma = 0, three gate voltages, both types | central differences of Q_G within 1e-6 and exact derivatives within 1e-10 of Table I |
| Table I C_gg | V_DS = 0.3 V, V_G = 0.5 V | listed miss: C_gg short by 9.80e-19 F, which is ((n − 1)/n)·C_ox of the card |
| Exact capacitances | 32 bias points, both types | within 1e-6·C_ox of central differences |
| Inversion round trip | i_f from 1e-6 to 1e6, ten points a decade | worst relative error 2e-15 |
| Inversion range | x from −40 to 1000 in steps of 0.01, and x out to ±1e300 | q finite, positive and rising, residual within 1e-13 |
| C_gs smoothness | V_S = 0, V_G from 0 to 0.7 V in 1 mV steps, V_D = 0.7, 0.2, 0.1 and 0.05 V, both types | no second difference past the bound, worst 0.48 of it |
| Hard hold, negative control | the same sweep with q_lo held at q_dsat by a max, in the test only | step found at V_D = 0.1 and 0.05 V, 37 to 94 times the bound, within 2 mV of the release |
| Per-width pinch-off | w = 740 nm, wref = 1 µm, l = 260 nm, lref = 130 nm, ng = 2, m = 2, every term on, both types | I_D = 3·I_S·(w/wref)·(lref/l)·m to 1e-9 with zeta = sigma = theta = lambda = 0, and Q_I, Q_S, Q_D and Q_B with overlap to 1e-12 |
| Width doubling | per-width cards at V_D = 0.05 and 0.7 V, both types | I_D, the four terminal charges, Q_I and C_gg double to 4 ulp, and m = 2 gives the same as twice the width |
| Size of each kind | per-fin card with w = 5 µm, per-width card with nfin = 7 or ng = 4, per-width card at w = wref against the same card with wref = 0 at nfin = 1 | results equal exactly |
| Missing width, C++ | per-width card at w = 0, at w = −1e-30 and with the default instance | throws, naming the width |
| SG13G2 cards | the committed cards of `models/sg13g2/typ/` at their test devices and at twice the width with ng = 2, over the 1.2 V rail | I_D flips sign exactly under exchange (2,940 points), Q_S + Q_D = Q_I to 1e-12 with the overlap set to zero, C_gs along V_G from 0 to 1.2 V at V_D = 1.2, 0.4, 0.1 and 0.05 V within the smoothness bound, and the round trip of each card's i_f to 1e-9 (100 biases) |
| Weak-inversion slopes | per-width card with n = 1.14 and m = 1.19, sigma, zeta, theta, lambda and gain at 0, deep weak inversion at V_D = 1.2 V, both types (`ModelTerms.WeakInversionSlopesAreNTimesIdealityAtTheGateAndIdealityAtTheSource`) | gate slope factor 1.3566 against n·m, source slope factor 1.1900 against m, and n and 1 at m = 1, each within 1e-3 |
| Barrier lowering | ln of the current ratio between V_D = 0.4 and 1.2 V in weak inversion with vdibl > 0 | within 1e-3 of sigma·vdibl·(asinh(1.2/vdibl) − asinh(0.4/vdibl))/(n·m·φ_t), and I_D flips sign exactly under exchange at 336 biases, some with negative terminal voltages |
| Mobility gain | one strong-inversion bias with zeta, theta and lambda at 0 | the current is that at gain = 0 times 1 + gain·(q_s + q_d)/2 to 1e-12 |
| OpenVAF | compile `va/eracm.va` | no warning |
| C++ against Verilog-A | one ngspice op of 200 devices (fixed seed, four cards, 90 forward, 90 reverse, 20 at V_DS = 0, 100 p-type) | I_D and four charges agree to 1e-9 relative, worst 3.8e-14 |
| m in ngspice | one per-width device at m = 1 and at m = 2, op and AC at 1 GHz | op values equal, −i(vd) and the AC gate current double, and the C++ copy at multiplier 2 equals −i(vd2) and the C_gg of the AC gate current to 1e-9 |
| Per-width against Verilog-A | one ngspice op of 88 devices (80 fixed-seed, 8 added in strong inversion), both types, cards with ideality 1.2 and 1.17, vdibl 0.25 and 0.22 V and gain 0.3 and 0.28, w = 0.5, 0.74 and 2.2 µm, l = 130, 260 and 390 nm, nfin = 3, ng = 2, m = 2 | I_D against −i(vd) and m·ids, charges against m times the op values, to 1e-9, worst 3.3e-14 |
| Stopped runs | per-width card without w and at w = 0, wref = −1e-30, w = −1e-30 on a per-fin card, ng = 1 − 1e-12, m = 0 and m = −1 | ngspice exits with a nonzero status and the reason in its log, naming the instance for m, while a deck at wref = 0, w = 0, ng = 1 and m = 1e-30 runs |
| Exchange in ngspice | 20 fixed-seed bias points and their exchanged copies, both types, printed with 17 digits | I_D flips sign exactly in every pair |
| Flipped log term | a copy of the Verilog-A with q − ln q in the inversion, compiled and run at three biases | ngspice finishes and every value is finite |

The smoothness bound is twice the second difference of an exponential rising as e^(V_G/(n·φ_t)), the fastest rise of the intrinsic C_gs, plus 1e-26 F for rounding. At V_D = 0.7 V the device is past vdsat over the whole gate sweep, so the onset of saturation is crossed only in the sweeps at 0.1 and 0.05 V, which a separate test confirms from the reported vdsat. In the flipped copy the on-current of the test card was 1.28 times the correct one and the off-current fell from 2.9e-10 A to 2.9e-16 A.

The C++ comparison uses floors of 1e-21 A and 1e-30 C, nine decades below the off current of one fin and the weak-inversion channel charge. ngspice runs in a fresh folder under the build tree, with one thread and the temperature set to 25 °C, and a failed or missing run fails the test.
