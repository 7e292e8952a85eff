# kimtiafrontend

kimtiafrontend is a 2.5 Gb/s NRZ optical receiver front end on IHP SG13G2
lv devices. It turns the current of a photodiode into a differential voltage
for the sampler that follows it. An inverter shunt-feedback TIA sets the
transimpedance, a single-to-differential stage (S2D) compares its output with
the RC-filtered output of a half-scale replica, and a first-order DC offset
cancellation loop removes the mean photocurrent at the TIA input, so the mean
never reaches the output as offset.

```
                    VDD
                     |
  IBIAS -->[bias]--pbias-->[dcoc_sink: P 20 uA]
             |               |
             |   IN >--------+----[tia]---tia_out---+---------------------> sig
             |               |                      |                        [s2d]--> OUTP, OUTN
             |      ctrl --->[dcoc_sink: N sink] [lowpass]              +---> ref
             |        ^                             | avg               |
             |        +-----------[dcoc_ota]<-------+                   |
             +--nbias------------>[ + cmim ]<---------------------------+ ref
                                                                        |
                [tia_replica]---rep_out---[lowpass]---------------------+
```

Every block is a hand-written SPICE subcircuit in `circuits/`, built from the
kit's sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim devices.
`circuits/frontend.sp` only wires the blocks and carries the estimated route
loads of the top level.

## Ports

| Port | Direction | Condition | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the only supply |
| VSS | ground | 0 V | substrate and ground |
| IN | input | mean 0 to 200 uA into the pin | photodiode anode (150 fF junction, 100 fF pad and ESD) |
| IBIAS | input | 20 uA into the pin | bias current, into a diode-connected NMOS |
| OUTP, OUTN | output | 100 fF to VSS each | differential output, OUTP minus OUTN rises with photocurrent |

## Results

The figures below come from `signoff run signoff/frontend.toml` on commit
cce7831. In that run the four core cells (tia, tia_replica, dcoc_sink and s2d)
are drawn and simulated as their capacitance-only extraction, while lowpass,
dcoc_ota and bias are still schematics and `circuits/frontend.sp` still
carries the estimated top-level route loads (30 fF on IN and on tia_out, 7 fF
across RF, 5 fF on ref, OUTP and OUTN). `signoff` labels such a run
"schematic", because not every cell has a layout. The column Source says
"core extracted" for it. No figure here comes from the model, which is not
built yet.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | Source |
|---|---|---|---|---|---|---|
| transimpedance (dBOhm) | at least 60 | 63.43 | 61.53 | 61.80 | 63.55 | core extracted |
| bandwidth (GHz) | at least 1.4 | 2.194 | 1.523 | 1.606 | 2.700 | core extracted |
| noise at a 200 uA mean (uA) | at most 1.2 | | | 0.457 | | core extracted |
| eye, 40 uA peak-to-peak (mV) | at least 25 | 59.2 | 47.2 | 48.9 | 60.0 | core extracted |
| offset, 0 to 200 uA (mV) | at most 15 | 1.48 | 1.25 | 2.30 | 1.24 | core extracted |
| offset, 30 mismatch samples (mV) | at most 15 | | 6.38 (sample 16) | | | core extracted |
| loop phase margin (deg) | at least 60 | 79.9 | 78.2 | 83.0 | 79.5 | core extracted |
| power (mW) | at most 9 at typical | 5.28 | 1.62 | 2.50 | 10.97 | core extracted |
| function (decision errors) | 0 | 0 | 0 | 0 | 0 | core extracted |
| TIA peaking (dB) | at most 2 | 0.50 | 0.35 | 0.32 | 0.74 | core extracted |
| TIA peaking above 100 MHz (dB) | none | 0.24 | 0.34 | 0.32 | 0.07 | core extracted |
| replica peaking (dB) | at most 2 | 0.0 | 0.0 | 0.0 | 0.0 | core extracted |
| start-up and settling (us) | at most 100 | 16.9 | 23.7 | 19.7 | 12.3 | core extracted |
| high-pass corner, stretch (kHz) | at most 200 | 94.7 | 82.5 | 62.1 | 123.5 | core extracted |
| sensitivity, stretch (dBm OMA) | at most -18 | -21.08 | -21.09 | -19.94 | -21.43 | core extracted, error budget |
| model agreement (%) | at most 15 | | | | | model not built |

The power row is limited at typical only. Power spreads over the corners
because the inverter and the S2D are biased by VM alone, and the wider
inverter that bandwidth needed raised fast_cold from 10.0 mW to 10.97 mW and
typical from 4.9 to 5.28 mW (the `eye` testbench before and after the resize
on commit 72f102d). The TIA peaking row takes the highest point between
1 MHz and 20 GHz, which at typical and fast_cold is the offset loop's bump
near 1 MHz. The peaking above 100 MHz is the TIA's own.

The mismatch row is judged on the same netlist as the other rows, in which
the S2D pair is extracted finger by finger. The schematic alone gives 7.64 mV
in its worst sample (`signoff sim signoff/frontend.toml offset --corner
slow_cold --schematic` on commit cce7831). The sensitivity row uses each
corner's own residual offset. With the largest mismatch offset (6.38 mV) in
place of it, the error budget gives -17.83 dBm at slow_cold and -17.75 dBm
at slow_hot (`python3 -m kimtia.budget --figures FILE --offset-mv 6.375` on
the budget testbench's `budget.txt` of the same run).

The bandwidth goal of `signoff/frontend.toml` holds the lowest corner at
1.5 GHz with the route estimates in place, and the run passes it at 1.523 GHz.
The same run ends in SIGNOFF OPEN, because the model agreement row has no
model yet.

## Drawn cells

Each drawn cell is a KLayout script in `layout/` that places the kit's PCells
and draws its wires, ties and pins by coordinates. Each has its own
configuration of kind analog, `signoff/CELL.toml`, which runs the kit's DRC,
LVS and a capacitance-only extraction, and holds the front-end testbench to
one row with that cell extracted and the other cells schematic. The figures
come from `signoff run signoff/CELL.toml` in a `.ci/run` of commit b910ede.

| Cell | DRC | LVS | Wiring | Row with the cell extracted | Picture |
|---|---|---|---|---|---|
| tia | no violation | 3 devices, 4 ports match | 23.6 fF | bandwidth, 1.592 GHz at slow_cold | `doc/layout_tia.png` |
| tia_replica | no violation | 4 devices, 4 ports match | 15.7 fF | replica peaking, 0 dB | `doc/layout_tia_replica.png` |
| dcoc_sink | no violation | 3 devices, 5 ports match | 10.2 fF | bandwidth, 1.600 GHz at slow_cold | `doc/layout_dcoc_sink.png` |
| s2d | no violation | 8 devices, 6 ports match | 98.2 fF | eye, 47.2 mV at slow_cold | `doc/layout_s2d.png` |

Each of these configurations ends in SIGNOFF OPEN. DRC, LVS and extraction
pass, and the row is met at every corner, but `signoff` holds a row open while
any cell of its testbench has no layout in the configuration, and lowpass,
dcoc_ota and bias are not drawn yet. Each such row stands in
`signoff/pending` with its figure.

The planted layout fault `rf_length` in `signoff/tia.toml` draws the tia's
feedback resistor 3.6 um long against the schematic's 2.9 um, and LVS
catches it.

## Set-up

The project runs on a machine with ngspice, KLayout, Magic, Netgen, the IHP
SG13G2 kit under `$PDK_ROOT` and the `signoff` command installed. `signoff` is
the project's sign-off tool and is needed for every simulation, DRC, LVS and
extraction. The error budget needs scipy, which the testbenches' `python3`
must import. Set up with:

```
export PDK_ROOT=/opt/pdk
python3 -m venv build/venv
build/venv/bin/pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH
```

## Use

| Command | What it does |
|---|---|
| `make sim` | every testbench at the typical corner through `signoff sim`, then the table of results (`CORNER=slow_cold` for another corner) |
| `make test` | the Python tests, the layouts, then `signoff run` on each configuration in `signoff/` |
| `make layout` | builds `build/gds/CELL.gds` from each script in `layout/` |
| `make layout-png` | regenerates the layout pictures `doc/layout_CELL.png` |
| `make pattern` | regenerates the PRBS7 source `benches/prbs7_data.inc` |

`make test` is the test command that CI runs. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list.

## Testbenches

Every testbench starts from the operating point at its mean photocurrent. The
photocurrent is a DC source at the mean plus a data source that is exactly
zero at t = 0 with its first edge after t = 0, fed through the photodiode
capacitance, and each output carries the sampler's 100 fF.

| Testbench | What it runs | Figures |
|---|---|---|
| `ac` | AC at means of 0, 100 and 200 uA | zt_dbohm (100 MHz), bw_ghz, hp_khz, tia_peaking_db, tia_peaking_hf_db (above 100 MHz) |
| `noise` | .noise at 200 uA, 1 kHz to 2 GHz, over the mid-band transimpedance | in_rms_ua, onoise_total_uv, zt_ohm |
| `eye` | PRBS7 on a 100 uA mean, one settling period and two judged ones | eye_mv, errors, power_mw, op_offset_mv |
| `function` | the same pattern on 20 and 180 uA means | errors, eye_min_mv, op_offset_mv_20u, op_offset_mv_180u |
| `offset` | operating points from 0 to 200 uA in 25 uA steps | offset_mv |
| `loop` | return ratio through a probe between the OTA output and the sink gate, at 0, 100 and 200 uA | pm_deg, crossover_khz |
| `startup` | 1 us supply ramp at 0 and 200 uA, mean steps from 0 to 200 uA and back | settle_us |
| `replica` | AC current into the replica input, lowpass load | peaking_db |
| `range` | sink gate in the front end against the OTA output range | see `doc/sink_range.rst` |
| `budget` | command testbench: the `noise`, `eye` and `offset` decks at one corner, into the error budget | sensitivity_dbm, noise_uv, zt_ohm, eye_mv, isi, offset_mv, oma_uw |

The eye measurement (`kimtia/eye.py`) folds the differential output at one
unit interval, picks the sampling phase with the widest opening and counts
decisions at 0 V that differ from the sent bits. The PRBS7 pattern comes from
`kimtia/prbs.py`.

The error budget (`kimtia/budget.py`) solves
0.5 [Q((s - Vos)/sigma) + Q((s + Vos)/sigma)] = 1e-12 for the OMA, with
s = OMA x Zt0 x (1 - ISI)/2, sigma the output rms noise, Vos the largest
residual output offset over the mean range and ISI = 1 - eye / (40 uA x Zt0).
OMA is optical power at 1 A/W and is printed as 10 log10 of OMA over 1 mW.
The `budget` testbench (`kimtia/budget_bench.py`) runs the `noise`, `eye` and
`offset` decks with the corner's header and netlist, and
`python3 -m kimtia.budget --figures FILE --offset-mv X` recomputes a corner at
another offset.

## Documents

- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/failures.rst`: design failures met while sizing, with cause and fix.
- `doc/sink_range.rst`: sink gate voltage against the OTA output range at every corner.
- `doc/layout_CELL.png`: the drawn cells, written by `scripts/layout_png.py` through `make layout-png`.
