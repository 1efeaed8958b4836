# PENMIX

PENMIX is a tunable continuous-time biquad IP for SKY130 (sky130A, 1.8 V devices), the baseband channel
filter of a receiver: low-pass, band-pass, high-pass, notch and all-pass at a 12 MHz pole with Q = 1, one
MCCTA trimmed by two current DACs, with a power-down pin. Its datasheet,
[`doc/datasheet.md`](doc/datasheet.md), is the reference: the design, pins and modes, every row at every
corner with the run that made it, the trim, the model, standby and wake-up, and what is not met.
`doc/design_review.rst` names every run.

## Results

In run R17 (`bash .ci/run` on a clean clone of commit 0ca9a5c) `signoff run signoff/mccta.toml` ends
SIGNOFF PASS and `signoff run signoff/penmix.toml` SIGNOFF OPEN: the eight rows it misses stand on
`signoff/pending`, each with its best figure and its recorded attempts. The whole of CI took 17 min 10 s on 8
cores.

## Set-up

On a fresh machine of this project's kind (ngspice 45, xschem, Magic, netgen, KLayout, the sky130A kit under
`$PDK_ROOT` and `signoff` come with it), two commands do all the set-up and work:

    make sim CORNER=tt MODE=bp        # the main job: the core drawn, then the whole filter on its extraction
    bash .ci/run                      # the tests: installs what they use, then `make test`

## Make targets

| target | what it does |
|---|---|
| `make sim CORNER=tt\|ss\|ff\|ss_hot\|ff_cold MODE=lp\|bp\|hp\|notch\|ap [IS1=0..31 IS2=0..15]` | the whole filter at one corner, on the drawn core's extraction: AC (f0, Q, gain at f0; in all-pass the magnitude's ripple from 1 to 48 MHz and the phase at 12 MHz), `.noise` (100 kHz to 100 MHz) and a transient (THD of 200 mV peak-to-peak open-circuit from 50 ohm at 12 MHz, at 1.2 MHz in notch mode, whose f0 is notched out; 18 periods to settle, 12 measured, 100 steps a period); mid codes 16/8 unless given; each figure is printed as it is measured; 36 s (notch) to 45 s (lp, hp) a mode at ss_hot on one core (`make sim CORNER=ss_hot MODE=...` at commit 5311f9b), 81 s in all-pass (`make sim CORNER=ss_hot MODE=ap IS1=28 IS2=13` at commit 769eee8) |
| `make layout` | draws the MCCTA core: `layout/mccta.tcl` in Magic, into `build/layout/mccta.mag` |
| `make lvs` | DRC (Magic and KLayout) and netgen LVS of the drawn core (`signoff run signoff/mccta.toml --only drc,lvs`) |
| `make pex CORNER=` | extracts the core (C only, `signoff extract`) and runs the band-pass at the mid codes on it |
| `make plots [SRC=build/signoff/penmix/spec] [RUN="name"] [TUNING=doc/tuning/sweep_tt.txt]` | the datasheet's plots, `doc/plots/{responses,tuning_map,thd_spectrum,noise_density,layout}.png`, from a sign-off run's raw files at CORNER (tt), the tuning map of `make sweep-tuning` and the extracted core (`scripts/plotdata.tcl`, `scripts/layout_shapes.py`, `scripts/plots.gp`); each title names RUN, and a missing or short input stops it |
| `make netlist` | writes `netlist/CELL.spice` from each xschem schematic `xschem/CELL.sch` |
| `make logic` | the mode decoder's self-checking Icarus bench (`tb/modedec_tb.sv`) on the RTL and on the gate netlist; prints `failures` |
| `make flow` | the decoder (`rtl/modedec.sv`) through the stock ORFS flow on sky130hd in `build/flow`, then the worst setup and hold slack over the slow and fast Liberty (5 % derate) and the routing DRC and antenna violations |
| `make gates` | `netlist/modedec.v` and `netlist/modedec.spice`, the filter's decoder on the kit's cells, from the last `make flow` |
| `make test` | the measurement tcltests, the netlists rebuilt for comparison, the core drawn, then both sign-offs |
| `make signoff` | both sign-offs alone |
| `make model CORNER=` | the `model` bench at one corner: block measurements on the extracted core, the Verilog-A model's fit and calibration, its parameters, and its f0 against the transistors' at the tuned codes and the code ends, and band-pass THD at the codes `make tune` sets |
| `make tune F0=12e6 Q=1 [CORNER=]` | IS1 for f0, then IS2 for Q, predicted by the model; the transistors then give f0 and Q at those codes, with their errors (it fails beyond 3 % in f0 or 10 % in Q); an F0 outside 5.986 to 22.01 MHz, the lowest and highest f0 of the `range` bench over the corners (run R6), stops it at once with one message, before any simulation; an F0 or Q out of the model's reach at the corner, Q <= 0 or an unknown corner stops it with a message |
| `make tune MODE=ap F0=12e6 [CORNER=]` | all-pass: IS1 by the band-pass trim on the transistors, then IS2 on its all-pass law for the flattest magnitude; prints the codes, `ap_ripple_db` and `ap_phase_deg` (2 min 22 s at tt on one core, at commit 769eee8) |
| `make sweep-tuning [CORNER=]` | the model's f0 and Q over all 32 x 16 code pairs into `doc/tuning/sweep_CORNER.txt` (its header names the commit; pairs with no f0 or Q marked `none`) |
| `tclsh scripts/datasheet.tcl RUN` | the datasheet's tables of figures from a whole sign-off run's `values.csv` |

A wrong CORNER, MODE or code stops `make sim` with the list of choices. `tclsh scripts/crossings.tcl` runs each
block's shortest bench at eight crossings of process, temperature, supply and passives (not part of CI) and
writes `doc/crossings.md`.

## Sign-off

`signoff` is a tool this project needs: it judges what the project built against the locked limits
(`signoff/penmix.limits.toml`, a copy of the specification's) and the project's own rows. Two configurations:
`signoff/mccta.toml` (the drawn core: DRC in Magic and KLayout, LVS, extraction, one row on the core alone
and the layout fault) and `signoff/penmix.toml` (the filter at five corners, with the core as its extraction).
Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands on the pending list, `signoff/pending`, which CI prints: figures not met yet, and every part
of the specification not built yet. A row on the filter reads "on the schematic" in signoff's table even
where the core is extracted, because the cells around it (DAC, router, buffers) have no layout.

`signoff sim signoff/penmix.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the repository

| folder | what |
|---|---|
| `model/` | `mccta.va`, the MCCTA in Verilog-A (OpenVAF) |
| `xschem/` | leaf cells: ccii, ota_gm1 (39 slices), ota_gm2, biasdac, inroute, outsel, outbuf, vcmbuf |
| `netlist/` | their netlists, generated by `make netlist`, and the mode decoder's gate netlist, `modedec.v` and `modedec.spice` (`make gates`) (committed; signoff compares them with fresh ones) |
| `rtl/`, `tb/` | the mode decoder in SystemVerilog and its self-checking bench |
| `flow/` | the decoder's ORFS configuration and SDC (sky130hd) |
| `spice/` | the levels above, by hand: `mccta.spice` (the core), `penmix.spice` (the filter), `wires.spice` (estimated wiring between the blocks) |
| `layout/` | `mccta.tcl`, the Magic script that draws the core with the kit's device generators |
| `benches/` | every bench: ngspice decks of the filter and of each block, the Tcl benches that run several decks (`tuned`, `sim`, `allpass`, `notch`, `model`, `model_core`, `logic`, `flow`) and `post.tcl`, which turns raw files into figures |
| `scripts/` | the tools: the trim search (`penmix.tcl`), the block fixture and model fit (`blocks`, `model`), the flow report and gate-netlist generator (`flow_sta`, `gates`), the datasheet's tables, the crossings run, the layout PNG and the datasheet's plots (Tcl, gnuplot, two Python scripts for KLayout) |
| `meas/` | the measurements as product code (Tcl): raw-file reader, band-pass f0 and Q, notch, THD, noise |
| `tests/` | tcltests of `meas/` on RLC netlists run through ngspice and on files that must be refused; the planted faults |
| `doc/` | `datasheet.md`, `design_review.rst` (every review finding with its run, figure and status), `failures.md` (design failures met), `crossings.md`, `plots/`, `tuning/` (the model's maps) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
