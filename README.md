# hebedge

hebedge is a 960 MHz (and 720 MHz) forwarded-clock PLL for the transmit side
of a die-to-die link, on SKY130 at 1.8 V. It multiplies a 20 MHz sine
reference without a delay line. Three comparators slice the AC-coupled sine at
0 and at half its amplitude either side, so every reference cycle gives six
edges (0, 30, 150, 180, 210 and 330 degrees). An edge combiner turns each
edge into one pulse (REFM), and a TSPC divider counts the cyclic pattern
4, 16, 4, 4, 16, 4 (or 3, 12, 3, 3, 12, 3 for 720 MHz), so that its edges meet
the REFM edges one for one. The loop therefore updates at 120 MHz on average
and carries a bandwidth of 3 to 6 MHz behind a 20 MHz reference.

```
 REFIN ─┤C_ac├─┬─ CMP_ZERO ─┐                    ┌──────────── CLKOUT (300 fF)
 (50 Ω)        ├─ CMP_HIGH ─┼─ EDGE ── REFM ─ PFD ─ CP ─ LF ─ VCO ─┬─ OUTDRV
 VCM,rails ────┘  CMP_LOW  ─┘ COMBINER       │  UP/DN  VCTRL     │
  (REFBIAS)          ▲ trims      │ REF0     └──── DIV ◄── DIVIDER ◄┘
                     │            ▼                   IDX │   │ FBCLK
        BIAS      CONTROL LOGIC (not built) ◄─ BB[5:0] ─ BBFLOPS
```

## 1. Results

The table gives the figures of the current design. Every figure comes from a
schematic simulation (no layout is drawn yet) in the run named beside it.

The figures in the first table come from the block testbenches of one
sign-off run (`make test`, `signoff run signoff/hebedge.toml`) of this
version, on schematics with estimated wire loads and junction areas. No layout
is drawn yet, so none comes from an extracted layout.

| figure | limit | tt | ss_hot | ff_cold | testbench |
|---|---|---|---|---|---|
| lowest frequency (MHz) | <= 720 | 493.7 | 367.2 | 675.0 | osc |
| highest frequency (MHz) | >= 960 | 1447 | 1073 | 1912 | osc |
| least band overlap (%) | >= 10 | 29.6 | 18.5 | 36.1 | osc |
| VCO at its clamp, band 7 (MHz) | | 1525 | 1104 | 2083 | osc |
| K_vco/f near 960 MHz (1/V) | | 0.60 | 0.47 | 0.71 | osc |
| divider counting limit, both modes (MHz) | >= 1250 | 3049 or more | 2208 or more | 4160 or more | divider |
| divider headroom over the clamp (%) | >= 10 | 100 or more | 100 or more | 100 or more | divider |
| pump window, low end (V) | <= 0.5 | 0.30 | 0.30 | 0.30 | cp |
| pump window, high end (V) | >= 1.2 | 1.47 | 1.37 | 1.50 | cp |
| pump current up / down (uA) | | 49.1 / 49.7 | 39.7 / 40.4 | 61.8 / 62.6 | cp |
| PFD reset delay (ps) | | 236 | 302 | 191 | cp |
| sampler offset from charge balance (ps) | -10 to 10 | 1.1 | 0.4 to 1.4 | -1.1 | bbflops |
| comparator trim step (mV) | 0.85 to 1.15 | 1.007 to 1.013 | 0.956 to 0.967 | 1.055 to 1.059 | comparator |
| comparator trim DNL (LSB) | <= 0.5 | 0.21 | 0.22 | 0.19 | comparator |
| least spare trim at +-20% amplitude (mV) | >= 0 | 10.4 | 6.8 | 3.6 | comparator |

The divider search stops once it passes twice the clamp frequency, so its
counting limit and headroom are lower bounds. The pump window figures at
0.30 V are the end of the testbench's sweep.

The comparator offset rows are not met. Over 20 mismatch samples at tt the
threshold errors have these statistics (comparator testbench, same run).

| comparator | mean (mV) | sigma (mV) | 3 sigma bound (mV) | limit (mV) |
|---|---|---|---|---|
| zero | -0.98 | 4.84 | -15.5 | +-10 |
| +A/2 | 0.10 | 4.03 | 12.2 | +-10 |
| -A/2 | 1.50 | 4.37 | 14.6 | +-10 |

The loop figures come from the loop testbench in the same run, on the whole
transistor chip at tt, over the last ten reference cycles of a 2 us run that
starts with a 1 ns reference phase step at release.

| figure | limit | tt | testbench |
|---|---|---|---|
| mean output frequency error (ppm) | <= 100 | 5.5 | loop |
| largest PFD time error (ps) | <= 100 | 20.5 | loop |
| supply power driving 300 fF at 960 MHz (mW) | <= 20 | 5.07 | loop |
| mean PFD error by edge index 0 to 5 (ps) | | 16.4, -3.9, -2.3, 12.5, -19.3, -12.4 | loop |
| band, control voltage at lock | | 5, 0.833 V | loop |
| trim codes zero, +A/2, -A/2 | | 67, 59, 76 | loop |

The run locks from the restart in about 0.5 us (doc/plots/lock_tt.png). These
are figures of a noiseless transient, so they hold no random jitter.

The model rows (bandwidth, peaking, spur, random jitter, lock time and
self-test), the deterministic jitter and model agreement rows, the lock rows
at ss_hot and ff_cold and the control logic rows are open. signoff/pending
lists each with its reason.

## 2. Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this
workplace (ngspice, the SKY130 PDK under `$PDK_ROOT`, and `signoff`).

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, runs the whole-chip lock at the typical corner and draws the plots in doc/plots |
| `make test` | installs the Python packages, runs the measurement tests and then `signoff run signoff/hebedge.toml` |

`signoff` is the project's sign-off tool and must be on the path. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows of the
specification are open the verdict is SIGNOFF OPEN, and every open row stands
in signoff/pending with its best figure and reason.

One sign-off run on an 8-core machine took 65 minutes for the specification
rows. The loop testbench dominates it, and its times are given in the next
table (loop testbench, same run).

| corner | band, trim and coupling runs (min) | whole-chip lock run (min) |
|---|---|---|
| tt | 15.1 | 46.1 |
| ss_hot | 14.4 | not run |
| ff_cold | 16.2 | not run |

The whole-chip run is made at tt only, because it takes most of an hour a
corner. The lock rows at ss_hot and ff_cold stay open until the
specification's two-run scheme (a settling run with behavioural oscillator
and divider fitted to their testbenches, and ten reference cycles on
transistors) is built.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in spice/, with the reason for
every size beside the device. The table lists them with their ports.

| block | file | ports |
|---|---|---|
| reference bias | spice/refbias.sp | refin sig vcm zlo zhi hlo hhi llo lhi tap1 tap0 vpreset vref_cp vdd vss |
| comparator (three) | spice/comparator.sp | in rail_lo rail_hi t6..t0 ibias out vdd vss |
| bias | spice/bias.sp | ib0 ib1 ib2 vdd vss |
| edge combiner | spice/edge_combiner.sp | cz ch cl refm ref0 vdd vss |
| phase detector | spice/pfd.sp | ref div en up upb dn dnb vdd vss |
| charge pump | spice/chargepump.sp | up upb dn dnb vref_cp icp1 icp0 preset vpreset vctrl vdd vss |
| loop filter | spice/loopfilter.sp | vctrl vss |
| VCO | spice/vco.sp | vctrl b2 b1 b0 out vdd vss |
| divider | spice/divider.sp | clk mode sync ref0 rstb div i0..i5 fbclk vdd vss |
| samplers | spice/bbflops.sp | refm div i0..i5 bb0..bb5 vdd vss |
| output driver | spice/outdrv.sp | in clkout vdd vss |
| top level | spice/hebedge.sp | see below |

The top level carries estimated wire loads between the blocks. Its ports are
listed in the next table.

| port | direction | function |
|---|---|---|
| refin | in | 20 MHz sine, 0.8 Vpp, from a 50 ohm source |
| clkout | out | 960 or 720 MHz clock into 300 fF |
| mode | in | 1 for 960 MHz, 0 for 720 MHz |
| sync, rstb | in | one-shot pattern restart at the next REF0 rise; divider reset (low) |
| pfd_en | in | low holds the PFD reset; released in the middle of a gap after a restart |
| band2..band0 | in | VCO band, 0 slowest |
| tz6..tz0, th6..th0, tl6..tl0 | in | trims of the zero, +A/2 and -A/2 comparators, 64 at the nominal threshold |
| icp1, icp0 | in | charge-pump current, 25 uA a step from 25 uA (1 is nominal) |
| preset, tap1, tap0 | in | hold the control voltage at one of four preset taps |
| ref0, fbclk | out | squared reference and pattern clock, both 20 MHz, for the control logic |
| high_o, low_o | out | +-A/2 comparator outputs, for loss-of-reference detection |
| bb0..bb5 | out | sampler signs, 1 where the divider edge came first |
| vdd, vss | supply | 1.8 V +-5% |

## 4. Verification

The block testbenches in benches/ run at the corners of the specification
(tt, ss_hot and ff_cold) under `signoff`. The loop testbench
(`python3 -m hebedge.loopbench`, bench loop) measures at its corner the VCO
band and control voltage near 960 MHz and the trims that give each
comparator its ideal pulse width, then runs the whole transistor chip from
those codes with a 1 ns reference phase step applied at release. It judges
frequency error, PFD time error and supply power over the last ten reference
cycles. The measurement code is in hebedge/measure.py, with its tests in
tests/.

The loop was first closed on the behavioural stand-ins in benches/behavioural
(largest PFD error 9 ps at tt, in a run of the loop testbench with every block
behavioural), and the transistor blocks then replaced all of
them in one step. A swap of one block at a time was not run. The stand-ins
serve the bring-up of the loop testbench only (`python3 -m hebedge.loopbench --behavioural NAMES`, with
the `SIGNOFF_*` variables set by hand). They are never part of a sign-off run.

## 5. Documents

- doc/design_review.rst: review findings of the plan, each with its fix and
  covering run.
- doc/failures.rst: design failures met, with cause and fix.
- doc/plots: tuning curves and the lock transient at tt, drawn by
  tools/plots.py (`make plots`).
