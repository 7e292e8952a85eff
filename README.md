# kimtiafrontend

kimtiafrontend is a 2.5 Gb/s NRZ optical receiver front end on IHP SG13G2
lv devices. It turns the current of a photodiode into a differential voltage
for the sampler that follows it. An inverter shunt-feedback TIA sets the
transimpedance, a single-to-differential stage (S2D) compares its output with
the RC-filtered output of a half-scale replica, and a first-order DC offset
cancellation loop removes the mean photocurrent at the TIA input, so the mean
never reaches the output as offset. The TIA and the replica run from local
supplies filtered from VDD, and the two low-pass capacitors return part of
their charge to them, so supply noise does not reach the output as a
differential signal. The channel is the front end behind a low-dropout
regulator of its own, with a power-down, followed by a gm-ZT gain stage with
an offset loop of its own, drawn as one cell (see [Channel](#channel)).

```
                    VDD --[supply_filter x2]-- vlocal (tia, avg lowpass)
                     |  --[supply_filter]----- vlocal_rep (tia_replica, ref lowpass)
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
kit's sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim devices, and
`circuits/supply_filter.sp` is one unit of the local supplies (rppd and MOS
decoupling), two for the TIA and one for the replica.
`circuits/frontend.sp` only wires the blocks, and `circuits/ldo.sp` and
`circuits/channel.sp` wire the LDO and the channel. Every cell, the whole
front end and the channel are drawn by KLayout scripts in `layout/`, and the
testbenches simulate the front end or the channel extracted as one cell with
its top-level routes. The reference manual is `doc/datasheet.rst`.

## Ports

| Port | Direction | Condition | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the only supply |
| VSS | ground | 0 V | substrate and ground |
| IN | input | mean 0 to 200 uA into the pin | photodiode anode (150 fF junction, 100 fF pad and ESD) |
| IBIAS | input | 20 uA into the pin | bias current, into a diode-connected NMOS |
| OUTP, OUTN | output | 100 fF to VSS each | differential output, OUTP minus OUTN rises with photocurrent |

## Channel

The channel is the front end behind a low-dropout regulator (LDO) of its
own, followed by a gm-ZT gain stage, drawn as one cell. The LDO makes the
VDD of 1.15 V from VDDH, keeps the rail's noise and the neighbouring
channels off it, and powers the channel down. An NMOS-input error amplifier
(`ldo_amp`) compares the filtered VREF with 12/23 of VDD and drives the gate
of a 1,000 um PMOS pass device (`ldo_pass`), whose 2 pF compensation
capacitor goes to VDDH, so the dominant pole sits at the pass gate.
`ldo_decap` holds about 120 pF on VDD, and `ldo_divider` holds the divider,
the VREF filter that is also the soft start, and its discharge. With EN low
the pass gate is pulled to VDDH, the amplifier's tail opens, the VREF filter
is emptied and VDD is pulled to VSS. `ldo_hold` holds the pass gate at VDDH
and the VREF filter empty until VDDH is up, so EN may be tied to VDDH.

The gain stage is AC coupled, because the front end's outputs sit at 0.56 to
0.87 V of common mode. `gmzt_gm` couples each output through 2 pF to an
inverter biased at VM through 1.5 MOhm from a shorted inverter, and
`gmzt_zt` turns its current back into a voltage with a shunt-feedback
inverter a side (0.69 kOhm). The couplers block the front end's offset, and
`gmzt_loop` senses OUTP and OUTN through a low-pass, integrates their
difference and steers up to 64 uA between the two transimpedance inputs, so
the channel's output offset is that loop's own, under 1 mV.

The stage's inverters run from a rail of their own, VST, which `gmzt_rail`
feeds from VDDH through a PMOS pass device and sets so that the stage's
gain follows a ratio of resistors. `gmzt_bias` runs 8 uA, mirrored from
IBIAS, through a string of ten equal rppd units centred on VM, and
`gmzt_replica` holds two half-scale replicas of one side of the stage
(transconductor, transimpedance inverter and feedback) that take the
string's inner taps, VM +- dV/2. The rail's amplifier compares the
replicas' output difference with the string's outer taps, 10/4 of dV, and
moves VST until they agree, so the process, the temperature and the passive
corner no longer move the gain. A ceiling against VREF holds VST under about
1.2 V at power-up, on an EN toggle and with the loop at its limit, and EN
low turns the rail off and pulls VST to VSS. The front end is unchanged and
keeps its own rows on a direct supply.

| Port | Direction | Condition | Function |
|---|---|---|---|
| VDDH | supply | 1.35 to 1.5 V | the only supply, at most the lv devices' 1.5 V |
| VSS | ground | 0 V | substrate and ground |
| VREF | input | 0.6 V | reference; VDD is 23/12 of it, and about 1 uA flows in while EN is low |
| EN | input | VDDH logic level | high runs the channel, low powers it down; may be tied to VDDH |
| IN | input | mean 0 to 200 uA into the pin | photodiode anode |
| IBIAS | input | 20 uA into the pin | into the front end's bias diode, also while EN is low; the LDO and the stage's loop mirror its gate |
| OUTP, OUTN | output | 100 fF to VSS each | differential output of the gain stage, at 0 V while EN is low |

`signoff/channel.toml` judges the channel's own rows at its own corners,
with VDDH standing for vdd: typical (tt, 27 C, 1.42 V), slow_cold (ss,
0 C, 1.35 V, wcs), slow_hot (ss, 100 C, 1.35 V, bcs, the lowest
transimpedance and the highest rail), fast_cold (ff, 0 C, 1.35 V, bcs, the
dropout at the highest load) and fast_hot (ff, 100 C, 1.5 V, bcs, the
leakage and the power). Every row is met, on the channel extracted as one
cell with its routes (`signoff run` through `.ci/run` on a clean clone of
commit c8c732b), and the run ends in SIGNOFF OPEN, because the goals of
70 dBOhm and 1.5 GHz stand open in `signoff/pending`:

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| transimpedance at 100 MHz, 0 to 200 uA | at least 67 dBOhm (goal 70, open) | 68.76 dBOhm | slow_hot |
| bandwidth | at least 1.4 GHz (goal 1.5, open) | 1.476 GHz | slow_cold |
| high-pass corner, all three together | at most 200 kHz | 165.3 kHz | fast_cold |
| eye, 40 uA peak-to-peak | at least 75 mV | 108.9 mV | slow_hot |
| function | 0 errors | 0 | every corner |
| errors at full extinction, 0 to 400 uA | 0 errors | 0 | every corner |
| output offset, 0 to 200 uA | at most 15 mV | 0.052 mV | fast_hot |
| the same over 30 mismatch samples | at most 15 mV (goal 5) | 0.92 mV | slow_cold |
| gain stage loop phase margin | at least 60 deg | 90.2 deg | slow_cold |
| stage gain at 100 MHz | 6.75 to 8.25 dB | 7.27 to 7.41 dB | fast_cold, fast_hot |
| the same over 30 mismatch samples | 6.75 to 8.25 dB | 6.82 to 7.82 dB | slow_cold |
| stage rail phase margin | at least 60 deg | 74.2 deg | fast_cold |
| VST peak in the enable runs | at most 1.26 V | 1.181 V | slow_hot |
| VST peak with the rail's loop at its limit | at most 1.26 V | 1.222 V | slow_hot |
| VDDH minus VST | at least 150 mV | 214 mV | slow_hot |
| power from VDDH | at most 9 mW at typical | 7.35 mW | typical |
| stage, replicas, rail and string from VDDH | at most 3 mW at typical | 2.39 mW | typical |
| model bandwidth against the channel | at most 15 % at typical | 9.80 % | typical |
| model supply gain against the channel, 1 MHz to 1 GHz | at most 6 dB at typical | 2.40 dB | typical |
| sensitivity, stretch | at most -18 dBm | -21.76 dBm | slow_hot |
| input noise over the front end's own at the same VDD | at most 1.1 | 0.992 | slow_hot |
| VDD with the channel as the load, 0 to 200 uA | 1.115 to 1.185 V | 1.1453 to 1.1524 V | fast_hot, slow_hot |
| the same over 30 mismatch samples | 1.115 to 1.185 V | 1.1492 to 1.1562 V | slow_cold |
| LDO phase margin, 0 to 200 uA | at least 60 deg | 73.7 deg | slow_cold |
| VDDH to VDD, 1 to 100 kHz | at most -30 dB | -32.7 dB | slow_hot |
| VDDH to OUTP minus OUTN, 1 kHz to 10 GHz | at most -20 dB | -26.0 dB | fast_hot |
| VDD 20 us after EN rises, from its final value | at most 1 % | 0.50 % | slow_cold |
| VDD peak after EN rises, with EN tied to VDDH on 1 us and 10 us ramps, and on an EN toggle | at most 1.32 V | 1.153 V | slow_cold |
| output offset from 100 us after EN rises or VDDH ramps | at most 15 mV | 0.060 mV | slow_cold |
| LDO quiescent current | at most 100 uA | 50.3 uA | fast_hot |
| VDDH current with EN low | at most 5 uA | 2.20 uA | fast_hot |
| VDD with EN low | at most 50 mV | 0.23 mV | fast_hot |

The stage's VST runs from 0.893 V (fast_hot) to 1.136 V (slow_hot), and the
output common mode follows it from 0.40 to 0.51 V (`gmzt_gain` testbench in
the same run).

The planted fault `ldo_inputs_swapped` (the gates of the amplifier's input
pair exchanged in the schematic and the drawn cell) fails vdd_regulated, and
`stage_sense_swapped` (the stage loop's sense lines exchanged at the top
level, entered and drawn alike) fails channel_offset with 26.5 to 30.8 mV,
and `replica_rf_width` (the replicas' feedback units entered and drawn
1.5 um wide instead of 2 um) fails gmzt_gain with 3.67 to 3.91 dB (faults
check of `signoff run signoff/channel.toml` on commit 3048311).

The channel and the front end are simulated from Magic's extraction with
their parallel fingers joined into one instance each (`make extracted`,
`scripts/join_fingers.py`), which `signoff/channel.toml`,
`signoff/frontend.toml` and `signoff/frontend_top.toml` name as their own
extraction. The joined netlist gives the same figures as one instance a
finger (on commit 80ffd83, before the gain stage, the channel's eye of 64.883 mV and the front end's eye of 68.237 mV
and power of 4.848 mW at typical on both) in about a quarter of the time,
because ngspice's time grows with the number of transistor instances. The channel's datasheet chapter, its tables and plots
are in `doc/datasheet.rst` and `doc/results.rst`.

## Results

Every row of the specification is met at every corner on the drawn front
end, extracted as one cell with its top-level routes, and every configuration
in `signoff/` ends in SIGNOFF PASS but the channel's, which ends in SIGNOFF
OPEN on its two open goals (`.ci/run` on a clean clone of commit c8c732b,
which gave the front end the same worst figures as commit 32d0eb2, with one
judged PRBS7 period instead of two, and as commit 80ffd83 before the gain
stage, and as commit 47d5b34 before the channel but for the mismatch samples
below). Besides
the four locked corners, `signoff/frontend.toml` runs the crossing
ss_0c_1v08_bcs (slow transistors at 1.08 V and 0 C with fast poly and MIM),
where the transimpedance is lowest. The worst corner of each row:

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| transimpedance | at least 60 dBOhm | 60.15 dBOhm | ss_0c_1v08_bcs | extracted top |
| bandwidth | at least 1.4 GHz | 1.552 GHz | slow_cold | extracted top |
| input noise at 200 uA | at most 1.2 uA | 0.425 uA | slow_hot | extracted top |
| eye, 40 uA peak-to-peak | at least 25 mV | 40.7 mV | ss_0c_1v08_bcs | extracted top |
| offset, 0 to 200 uA | at most 15 mV | 2.39 mV | slow_hot | extracted top |
| offset, 30 mismatch samples | at most 15 mV | 6.38 mV | slow_cold | extracted top |
| loop phase margin | at least 60 deg | 76.0 deg | slow_cold | extracted top |
| power | at most 9 mW at typical | 4.85 mW | typical | extracted top |
| function | 0 errors | 0 | every corner | extracted top |
| TIA peaking | at most 2 dB | 0.82 dB | fast_cold | extracted top |
| replica peaking | at most 2 dB | 0.04 dB | ss_0c_1v08_bcs | extracted top |
| start-up and settling | at most 100 us | 22.2 us | slow_cold | extracted top |
| model bandwidth error | at most 15 % | 2.54 % | fast_cold | model against extracted top |
| sensitivity, stretch | at most -18 dBm | -20.32 dBm | slow_hot | error budget on extracted top |
| high-pass corner, stretch | at most 200 kHz | 133.9 kHz | fast_cold | extracted top |
| supply gain, the project's own | at most -6 dB (goal -10) | -12.5 dB | fast_cold | extracted top |

The supply gain is the highest gain from VDD to OUTP minus OUTN from 1 kHz
to 10 GHz at a 100 uA mean. On commit 4f9b032, before the local supplies, it
was +5.7 to +13.3 dB (`make supply-before`). The local supplies drop 6.5 mV
at ss_0c_1v08_bcs, 7.6 mV at slow_cold, 27 mV at typical and 52 mV at
fast_cold (`psrr` testbench in the same run), which moved the
transimpedance at ss_0c_1v08_bcs from 60.39 dBOhm (commit 77f8fc9) to
60.15 dBOhm.

Power is 1.56 mW at slow_cold and 9.66 mW at fast_cold, because the inverter
and the S2D are biased by VM alone, and only typical is limited. The largest
offset of the 30 mismatch samples is 6.38 mV (seed 25), against the 9 mV of
the offset budget. It was 7.69 mV (seed 12) on commit 47d5b34 with one
transistor instance a finger. Joined fingers draw their mismatch once for the
joined instance, with the same spread as the fingers' own draws together but
other numbers, so the 30 samples are another set of the same distribution.
At that offset the error budget gives -17.32 dBm at ss_0c_1v08_bcs, short of
the stretch -18 dBm, which the row judges at each corner's own offset. Every
corner's figures, the noise contributors, the supply rejection, the output
common-mode level, the input range, the model's parameters and the drawn
cells are in `doc/results.rst`, written by `scripts/datasheet_tables.py`
from the same runs and from the `input_range` testbench on the same commit,
and `doc/datasheet.rst` describes them.

`make crossed-frontend` runs the block testbenches outside CI at 21 more
crossings of process, supply, temperature and passives
(`corners/crossed.toml`), and `doc/crossed.rst` records what it gave, misses
included. On commit b379990 every row of the specification held at all 25
corners, and the only figures past their bound are the sink-gate margins
listed below. `make crossed-channel` runs the testbench of every row of
`signoff/channel.toml` at the eight crossings that the channel's five
corners leave out (`corners/crossed_channel.toml`, which includes the
channel's configuration for its testbenches and rows), into
`doc/crossed_channel.rst`. On commit c8c732b every channel row held at all
eight crossings, the 67 dBOhm transimpedance with 68.90 dBOhm at ss, 0 C,
1.35 V, bcs among them, except the stage's gain over 30 mismatch samples,
which fell to 6.63 to 6.75 dB at four crossings against 6.75 dB (5 of 240
samples). That miss stands in `signoff/pending`.

The planted faults are caught: `rf_width` (the TIA feedback resistor entered
and drawn at half width) fails the bandwidth row and moves the model's Zt0,
pole pair and high-pass corner, `ota_inputs_swapped` (the transconductor's
inputs exchanged at the top level) fails the offset row, both in
`signoff/frontend.toml`, and `rf_length` (the resistor drawn at its old
length) fails LVS in `signoff/tia.toml`. `split_cap_to_vss` (the upper
low-pass capacitor entered and drawn with its bottom plate on VSS) fails the
supply_rejection row in `signoff/frontend.toml`. `ldo_inputs_swapped` fails the
vdd_regulated row in `signoff/channel.toml`, with VDD at 1.31 to 1.44 V, and
`stage_sense_swapped` the channel_offset row there, with 31.4 to 33.3 mV.

`signoff/pending` holds two rows. In one, `signoff` cannot say in a run's
notes that frontend is extracted; the `model` testbench stands in and fails
unless the front end in its netlist is the extraction. The other is the
sink-gate margin to the OTA's output range with fast NMOS at 100 C, a
crossing outside the locked corners, which misses its 50 mV design target
while the offset rows still hold there (`doc/crossed.rst`).

## Drawn cells

Each leaf cell is drawn by a KLayout script in `layout/` from the kit's
PCells, and `layout/frontend.py` places the leaf cells from their own GDS and
routes between them as the top cell frontend. Each leaf cell has a
configuration of kind analog, `signoff/CELL.toml`, which runs the kit's DRC,
LVS and a capacitance-only extraction of every leaf cell and holds one row of
the specification with the leaf cells extracted and joined by the
schematic's wiring. `signoff/supply_filter.toml` holds the project's own
supply_rejection row in the same way, because the specification has no row
for that cell. `signoff/frontend_top.toml` does the same for the whole
front end, holds the function row on its extraction and hands the LEF to the
lef check. The five LDO cells, the three cells of the gain stage and the
channel, which places the LDO in a row above the front end, the stage's
transconductor and transimpedance cells in the bay right of the front end's
supply filters and its loop above the LDO's amplifier, are drawn the same way
(`layout/ldo_*.py`, `layout/gmzt_*.py`, `layout/channel.py`), and `signoff/channel.toml` runs
DRC, LVS and the extraction of every cell it lists, the channel included, and
hands the channel's LEF to the lef check. The pictures are
`doc/layout_CELL.png`.

## Views

The front end and the channel are each handed to the design around them in
three views.

| View | File | Made by | Contents |
|---|---|---|---|
| LEF abstract | `build/lef/frontend.lef` | `make views`, not committed | macro frontend of class BLOCK with its size, a pin on each port's pin shape and an obstruction over the rest of the metal, Metal1 to TopMetal2 |
| Verilog stub | `views/frontend.v` | hand-written | module frontend with the ports of `.subckt frontend` in the same order, their directions and no behaviour |
| Verilog-A model | `model/frontend.va` | compiled by `make model` | module kimtia_frontend, the behaviour between IN, OUTP, OUTN and VSS |
| LEF abstract | `build/lef/channel.lef` | `make views`, not committed | macro channel, built the same way |
| Verilog stub | `views/channel.v` | hand-written | module channel with the ports of `.subckt channel` |
| Verilog-A model | `model/channel.va` | compiled by `make model` | module kimtia_channel: the front end's model, then the gain stage's gain, pole pair and two high-pass corners, behind the LDO's supply path, with the soft start and outputs at 0 V with no supply current while EN is low |

`layout/lef.py` reads the port labels on the pin and text purposes of each
metal in the top cell and the pin shapes under them, and takes the directions
from the Verilog stub, so the LEF follows the layout as cells are added. VDD
and VSS are inout pins of use POWER and GROUND, IN and IBIAS are inputs, and
OUTP and OUTN are outputs. ORIGIN brings the lower-left corner of the layout
to 0,0 and FOREIGN carries the opposite offset, which is how KLayout's LEF/DEF
reader lines the GDS up with the abstract. `signoff/frontend_top.toml` hands
the LEF to the lef check of `signoff`, which compares its size, pins and
obstructions with the GDS. `tests/test_views.py` reads the stub with Yosys and
compares its ports with the subcircuit in `circuits/frontend.sp`, and the
same for the channel. `signoff/channel.toml` hands the channel's LEF to the
lef check. `tests/test_channel_model.py` checks the channel's model against
its equations. The `channel_fit` testbench fits its signal path from block
runs of the front end and the gain stage at the corner and compares its
bandwidth with the extracted channel's (row channel_model_agreement at
typical), and the `channel_model` testbench compares its supply path and
soft start with the extracted channel at typical (no row).

## Set-up

The project runs on a machine with ngspice, KLayout, Magic, Netgen, OpenVAF,
Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command installed.
`signoff` is the project's sign-off tool and is needed for every simulation,
DRC, LVS and extraction. The error budget and the model fit need numpy and
scipy, which the testbenches' `python3` must import, and the plots need
matplotlib. Set up with:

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
| `make test` | the models, the Python tests, the layouts, the LEFs and the joined extractions, then `signoff run` on each configuration in `signoff/`, two at a time and longest first, the channel on six cores and the others one after another on two, a configuration with planted faults in a copy of the project and its build of its own, each into `build/signoff-logs/` with its wall and CPU minutes and printed in order |
| `make layout` | builds `build/gds/CELL.gds` from each script in `layout/`, the top cell `frontend` last |
| `make views` | builds the LEF abstracts `build/lef/frontend.lef` and `build/lef/channel.lef` from their GDS (not committed) |
| `make extracted` | extracts the front end and the channel with Magic (`signoff extract extraction/CELL.toml CELL`) and joins their parallel fingers into `build/extracted/CELL_joined.spice` |
| `make layout-png` | regenerates the layout pictures `doc/layout_CELL.png` |
| `make model` | compiles `model/frontend.va` and `model/channel.va` into `build/model/` with OpenVAF |
| `make wander` | 2^18 bits of PRBS31 through the front end's model and through the channel's at every corner, written to `doc/wander.rst` and `doc/wander_channel.rst` |
| `make crossed` | `make crossed-frontend`, the block testbenches at the 25 corners of `corners/crossed.toml` with the offset on 30 mismatch seeds, written to `doc/crossed.rst` (about 35 minutes on 8 cores), and `make crossed-channel`, the testbenches of every channel row at the 8 crossings of `corners/crossed_channel.toml`, written to `doc/crossed_channel.rst` (all outside CI) |
| `make plots` | the datasheet's curves `doc/plot_*.png`, from the run folders of `signoff run signoff/frontend.toml`, `signoff run signoff/channel.toml` and `make supply-before` |
| `make supply-before` | the `psrr` testbench at every corner on commit 4f9b032, before the local supplies, in `build/before` (for the supply plot) |
| `make pattern` | regenerates the PRBS7 source `benches/prbs7_data.inc` |

`python3 scripts/datasheet_tables.py --commit HASH` writes `doc/results.rst`
from the run folders of `signoff run` on every configuration, of the
`input_range` testbench at every corner
(`signoff sim signoff/frontend.toml input_range --samples 0`), and the
channel's `channel_model` testbench now runs in `signoff run` for its row.
A channel testbench runs alone with `signoff sim signoff/channel.toml BENCH`.

`make test` is the test command that CI runs. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list. `.ci/run` on a clean clone of
commit c8c732b, with an empty HOME, took 24 min 10 s of wall time and
155 CPU minutes on an 8-core machine, where commit beabf2c took 31 min 57 s
and 148 CPU minutes. The channel's run is the longest (20.2 min on six
cores, 111 CPU minutes), and the other configurations pass one after another
through the other two cores in about 21 minutes. A second clean-clone run,
on commit 2ff4e43, which changed only documents and result tables, took
29 min 52 s and 193 CPU minutes on the same machine, so the machine's own
speed moved by about a quarter between the two runs, and beabf2c was not run
again beside them.

## Testbenches

Every testbench starts from the operating point at its mean photocurrent. The
photocurrent is a DC source at the mean plus a data source that is exactly
zero at t = 0 with its first edge after t = 0, fed through the photodiode
capacitance, and each output carries the sampler's 100 fF.

| Testbench | What it runs | Figures |
|---|---|---|
| `ac` | AC at means of 0, 100 and 200 uA | zt_dbohm (100 MHz), bw_ghz, hp_khz, tia_peaking_db, tia_peaking_hf_db (above 100 MHz) |
| `noise` | .noise at 200 uA, 1 kHz to 2 GHz, over the mid-band transimpedance, then the devices' integrated noise summed by group (`kimtia/noise_groups.py`) | in_rms_ua, onoise_total_uv, zt_ohm, in_GROUP_ua, poly_resistors, silent_poly_resistors |
| `eye` | PRBS7 on a 100 uA mean, one settling period and one judged period of 127 bits | eye_mv, errors, power_mw, op_offset_mv |
| `function` | the same pattern on 20 and 180 uA means | errors, eye_min_mv, op_offset_mv_20u, op_offset_mv_180u |
| `offset` | operating points from 0 to 200 uA in 25 uA steps, and the output common-mode level (OUTP + OUTN)/2 at 0, 100 and 200 uA | offset_mv, out_cm_mv_0u, out_cm_mv_100u, out_cm_mv_200u |
| `loop` | return ratio through a probe between the OTA output and the sink gate, at 0, 100 and 200 uA, on `frontend_open`, a wrapper of the extracted leaf cells without the top-level routes | pm_deg, crossover_khz |
| `startup` | 1 us supply ramp at 0 and 200 uA, mean steps from 0 to 200 uA and back | settle_us |
| `replica` | AC current into the replica input on its local supply, lowpass load | peaking_db |
| `range` | sink gate in the front end against the OTA output range | see `doc/sink_range.rst` |
| `budget` | command testbench: the `noise`, `eye` and `offset` decks at one corner, into the error budget | sensitivity_dbm, noise_uv, zt_ohm, eye_mv, isi, offset_mv, oma_uw |
| `model` | command testbench: block runs of the sink, tia, s2d, input, OTA and noise at a 100 uA mean (noise at 200 uA), a pole-pair fit to the combined tia and s2d response, then the compiled model and the whole front end in AC | bw_error_pct, fit_error_pct, zt0_dbohm, f0_ghz, q, delay_ps, hp_khz, in_density_pa, cin_ff, bw_model_ghz, bw_circuit_ghz, frontend_transistors, frontend_wiring_ff |
| `psrr` | AC on VDD at a 100 uA mean, 1 kHz to 10 GHz (row supply_rejection, the project's own) | supply_gain_1mhz_db, supply_gain_100mhz_db, supply_gain_1ghz_db, supply_gain_max_db, local_drop_mv, replica_drop_mv (VDD less each local supply at the operating point) |
| `input_range` | the `function` pattern at full extinction, 400 uA peak-to-peak on a 200 uA mean and 200 uA on a 100 uA mean, copied from the 40 uA source by a current-controlled source of gain 10 or 5 (no row) | swing_400u_errors, swing_400u_eye_mv, swing_200u_errors, swing_200u_eye_mv, eye_min_mv, errors (both runs together) |

The channel's testbenches in `signoff/channel.toml` feed VDDH from {vdd},
VREF at 0.6 V, and IBIAS and the photodiode's cathode from sources of their
own, so the VDDH current is the channel's alone.

| Testbench | What it runs | Figures |
|---|---|---|
| `ldo_dc` | operating points at 0, 100 and 200 uA (row vdd_regulated, also with 30 mismatch samples) | vdd_v |
| `ldo_loop` | return ratio through a probe between the divider and the amplifier at 0, 100 and 200 uA, on `channel_open`, a wrapper of the extracted cells without the channel's routes | pm_deg |
| `ldo_psrr` | AC on VDDH at a 100 uA mean, 1 kHz to 10 GHz | ldo_gain_max_db (1 to 100 kHz), ldo_gain_10mhz_db, channel_gain_max_db |
| `channel_eye`, `channel_function` | the `eye` and `function` testbenches through the channel | eye_mv, errors, power_mw (from VDDH) |
| `channel_noise` | .noise at 200 uA through the channel and through the same front end on a noiseless supply at the channel's VDD | in_rms_ua, frontend_in_rms_ua, noise_ratio |
| `enable` | EN rising at 1 us from VDD at 0 and the pass gate at VDDH, at 0 and 200 uA, with the LDO alone and no load beside it, then EN tied to VDDH with VDDH ramped from 0 in 1 us and in 10 us at 0 and 200 uA, then EN low for 5 us and back at 100 uA | vdd_error_pct, vdd_peak_v, offset_mv (both cases), vst_peak_v (every run), tied_peak_v, tied_offset_mv, toggle_vst_peak_v, noload_error_pct, noload_peak_v |
| `ldo_power` | EN low on the channel, EN high on the LDO alone with no load, after 200 us | powerdown_ua, powerdown_vdd_mv, quiescent_ua |
| `channel_model` | the compiled `model/channel.va` beside the channel: AC on VDDH and EN rising (no row) | rejection_error_db, enable_cm_error_mv, currents with EN low and high |
| `channel_ac` | AC at means of 0, 100 and 200 uA through the channel | zt_dbohm (100 MHz), bw_ghz, hp_khz (all three high-pass corners together), peaking_db |
| `channel_offset` | operating points from 0 to 200 uA in 25 uA steps (also 30 mismatch samples at slow_cold) | offset_mv, out_cm_mv_0u, out_cm_mv_200u |
| `channel_overload` | PRBS7 at full extinction, 0 to 400 uA on a 200 uA mean | errors, eye_400u_mv |
| `gmzt_margin` | return ratio of the gain stage's offset loop through a probe between its integrator and the injection pair, at 0, 100 and 200 uA, on `channel_stage_open` | pm_deg, crossover_khz |
| `gmzt_power` | operating point of the gain stage with its replicas, rail and reference string, its rail from VDDH and its loop and string from 1.15 V counted at VDDH, driven by the front end on a supply of its own | power_mw, rail_ma, vdd_ma, vst_v |
| `gmzt_gain` | operating point and one AC point at 100 MHz through the channel at a 100 uA mean | gain_db (OUTP minus OUTN over the front end's output difference), vst_v, dropout_mv, output_cm_v |
| `gmzt_replica` | the replicas and the string with VST swept from a source, beside the stage on the same VST, and the stage's own gain at 100 MHz where the replicas meet the string's ratio (no row) | dv_mv, ratio_db, replica_db, stage_db, tracking_db, offset_pct, headroom_mv |
| `gmzt_rail_loop` | return ratio of the stage rail (`gmzt_rail`) with the stage, its replicas and reference string on it, through probes in antiphase at both sensing inputs of its amplifier, at 0, 100 and 200 uA, on `channel_rail_open` | pm_deg, crossover_mhz, vst_v, dropout_v, error_mv |
| `gmzt_rail_ceiling` | the channel with both of the rail amplifier's sensing inputs on the high replica, so that only the ceiling holds VST, with EN tied to VDDH on a 10 us ramp and on an EN toggle, on `channel_rail_open` | vst_peak_v, limit_v |
| `channel_budget` | command testbench: the `channel_noise`, `channel_eye` and `channel_offset` decks at one corner, into the error budget | sensitivity_dbm, noise_uv, zt_ohm, eye_mv, isi, offset_mv |
| `channel_fit` | command testbench: block runs of the front end and the gain stage on 1.15 V at a 100 uA mean (`channel_model_blocks`, `channel_model_coupling`), the fit of the channel's model, and the compiled model beside the channel in AC | bw_error_pct, zt0_dbohm, stage_gain_db, stage_f0_ghz, stage_q, couple_khz, trim_khz, corner_sum_khz |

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

- `doc/datasheet.rst`: the reference manual, with `doc/results.rst` (tables of the last recorded run) and the plots `doc/plot_*.png`.
- `doc/wander.rst` and `doc/wander_channel.rst`: the baseline-wander records of the front end's model and of the channel's.
- `doc/design_review.rst`: the findings of the design review (B2 to B5, P1, G1 and G3 for the channel) and what covers each, and the planted faults.
- `doc/failures.rst`: design failures met while sizing, with cause and fix.
- `doc/sink_range.rst`: sink gate voltage against the OTA output range at the four locked corners.
- `doc/crossed.rst`: the block testbenches at the crossed corners, with the sink margins there, and `doc/crossed_channel.rst`: the channel's rows at its crossings, both written by `scripts/crossed_table.py` through `make crossed`.
- `doc/layout_CELL.png`: the drawn cells and the top cell, written by `scripts/layout_png.py` through `make layout-png`.
