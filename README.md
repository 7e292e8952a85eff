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

All figures come from the schematic, with estimated wire loads, in the run
`signoff run signoff/frontend.toml` on commit a5e19ca. No cell is drawn yet,
so nothing here is from an extracted layout or from the model. The worst
corner is given for each row, and the other corners are in
`build/signoff/frontend/spec/values.csv` after a run.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| transimpedance | at least 60 dBOhm | 63.2 dBOhm | slow_cold | schematic |
| bandwidth | at least 1.4 GHz | 1.48 GHz | slow_cold | schematic |
| noise at a 200 uA mean | at most 1.2 uA | 0.41 uA | slow_hot | schematic |
| eye, 40 uA peak-to-peak | at least 25 mV | 57.4 mV | slow_cold | schematic |
| offset, 0 to 200 uA | at most 15 mV | 2.3 mV | slow_hot | schematic |
| offset, 30 mismatch samples | at most 15 mV | 7.6 mV | slow_cold, sample 20 | schematic |
| loop phase margin | at least 60 deg | 75.7 deg | slow_cold | schematic |
| power | at most 9 mW | 4.9 mW | typical | schematic |
| function (decision errors) | 0 | 0 | every corner | schematic |
| TIA peaking | at most 2 dB | 0.90 dB | fast_cold | schematic |
| replica peaking | at most 2 dB | 0.0 dB | every corner | schematic |
| start-up and settling | at most 100 us | 21.2 us | slow_cold | schematic |
| high-pass corner (stretch) | at most 200 kHz | 146 kHz | fast_cold | schematic |
| model agreement | at most 15 % | not measured | | model not built |
| sensitivity (stretch) | at most -18 dBm | not measured | | budget not built |

The rows that the specification holds after extraction are met on the
schematic only. The layouts, the model, the error budget, the planted faults
and the datasheet are not built yet, and each is listed in `signoff/pending`,
which every run prints.

## Set-up

The project runs on a machine with ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command installed. `signoff` is the project's
sign-off tool and is needed for every simulation. Set up with:

```
export PDK_ROOT=/opt/pdk
python3 -m pip install -r requirements.txt
```

## Use

| Command | What it does |
|---|---|
| `make sim` | every testbench at the typical corner through `signoff sim`, then the table of results (`CORNER=slow_cold` for another corner) |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/` |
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
| `ac` | AC at means of 0, 100 and 200 uA | zt_dbohm (100 MHz), bw_ghz, hp_khz, tia_peaking_db |
| `noise` | .noise at 200 uA, 1 kHz to 2 GHz, over the mid-band transimpedance | in_rms_ua |
| `eye` | PRBS7 on a 100 uA mean, one settling period and two judged ones | eye_mv, errors, power_mw, op_offset_mv |
| `function` | the same pattern on 20 and 180 uA means | errors, eye_min_mv, op_offset_mv_20u, op_offset_mv_180u |
| `offset` | operating points from 0 to 200 uA in 25 uA steps | offset_mv |
| `loop` | return ratio through a probe between the OTA output and the sink gate, at 0, 100 and 200 uA | pm_deg, crossover_khz |
| `startup` | 1 us supply ramp at 0 and 200 uA, mean steps from 0 to 200 uA and back | settle_us |
| `replica` | AC current into the replica input, lowpass load | peaking_db |
| `range` | sink gate in the front end against the OTA output range | see `doc/sink_range.rst` |

The eye measurement (`kimtia/eye.py`) folds the differential output at one
unit interval, picks the sampling phase with the widest opening and counts
decisions at 0 V that differ from the sent bits. The PRBS7 pattern comes from
`kimtia/prbs.py`.

## Documents

- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/failures.rst`: design failures met while sizing, with cause and fix.
- `doc/sink_range.rst`: sink gate voltage against the OTA output range at every corner.
