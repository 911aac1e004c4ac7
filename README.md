<!-- ----------------------------------------------------------------------
     README.md  eisdrive, excitation front end on IHP SG13G2
     ---------------------------------------------------------------------- -->

# eisdrive

eisdrive turns a specification into device sizes, an xschem schematic, ngspice testbenches and a Magic layout for the excitation side of a bioimpedance front end on IHP SG13G2, using the 1.2 V devices only (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). The first block is a stepped-sine current generator: sixteen weighted PMOS mirror branches with source switches, sequenced by a Johnson counter at 32 steps per period, drive 20 uA peak into 10 kOhm to mid-supply. The second is a 3-bit exponential current-mirror attenuator.

`eisdrive size designs/stepsine.toml` sizes the generator from its specification, centring the amplitude at tt on the specification's `signal.amplitude_ua` (which must lie inside the locked amplitude row) and refusing, before any table is read, a load or amplitude whose swing at the slow corner leaves the output stacks too little headroom: it chooses the branch unit counts, sizes the units, switches, reference, NMOS mirrors and cascode-gate bias from the tool's own gm/ID tables and mismatch fit, centres the amplitude, and writes a sizing record with its predictions per corner (see `doc/sizing.rst`). `eisdrive schematic` writes the top, core and bias sheets of the generator from that record, and the stages that draw the other cells write their sheets with them (the self-correcting sequencer's with its layout), which xschem netlists into `build/spice/stepsine.spice` (see `doc/schematic.rst`). The output array's central cells are drawn so far. `stepsine_unit` holds the mirror PMOS over its cascode in one diffusion strip, and `stepsine_switch` holds the two parallel source switches of a branch with their half-width dummy between them. `stepsine_tile` places eight units of one branch in two columns of source-sharing pairs at the array pitch, with their nets joined. All three are written by `eisdrive cells` from the sizes that the sizing stage writes to `build/sizing/cells.toml`, netlisted by xschem and drawn by Magic. What is not built yet is listed in `signoff/pending`.

`eisdrive layout build/sizing/stepsine.toml` places the record's units about the array centre and draws the whole output array, `stepsine_array`, with its ring of dummy units, its n-tap and p-tap rings and its source, gate and output routing (see `doc/layout.rst`). `make check-enclosure` fails unless closed tap rings enclose the array, and `make check-source-nets` holds the committed record of the extracted source-net capacitance, `records/source_nets.toml`, to the layout. The sizing stage predicts the glitch with that wiring as well.

The same stage draws the cells that stand beside the array (see `doc/rows.rst`): the switch row `stepsine_switches` with each branch's switch at its recorded size and at its source trunk's height where the pitch allows, the branch driver `stepsine_driver` and the driver row `stepsine_drivers`, the sequencer's flip-flop `stepsine_dff` and correction gate `stepsine_correction`, each as one PMOS row over one NMOS row, and the sequencer `stepsine_sequencer` assembled from them, with each stage's output at its driver's height. It also draws `stepsine_decap`, the MIM capacitors of the two bias lines at the record's `bias.decoupling_pf`, over the array's footprint and, for the area that does not fit there, beyond its left edge (see `doc/layout.rst` section 6), and the bias chain `stepsine_bias` below the array (see `doc/bias.rst`), with its reference drawn from the array's unit with a contact on its middle node and its feed and sink interdigitated in NMOS rows. `make extracted` writes the extracted flip-flop and sequencer, which the sequencer tests run in place of their schematics, and the extracted driver row. `make sequencer-starts` and `make sequencer-clock` run the extracted sequencer's long starts, clock skew and clock-to-output delay outside CI, and `make clock-edges` runs it with the extracted driver row under slow CLK edges and records what it counts in `records/clock_edges.toml`. `make check-original`, the project's own check, fails when a drawn cell equals a cell of the kit.

## 1 Set-up

On a machine with the kit and tools installed (`PDK_ROOT`, Magic, xschem, KLayout, ngspice and `signoff`):

```
make
make test
```

`make` installs the package with its test extra into the running Python when `build/install.stamp` is missing or older than `pyproject.toml`, or when `import eisdrive` does not find this checkout (an editable install of another clone), then writes the views to `build/views/`, the GDS to `build/gds/` and the netlists to `build/spice/`. It also measures the gm/ID tables of both MOS devices at every corner of `designs/characterisation.toml` and fits their mismatch coefficients, into `build/tables/` (see `doc/characterisation.rst`). It sizes the generator into `build/sizing/stepsine.toml` before it draws the cells and writes the schematic, and the sizing takes three to four minutes (192 s with `--jobs 3` for the 15 uA specification of `tests/test_spec.py` on 2026-12-23). `make period` runs one period of the schematic at tt through `signoff sim` and draws its load current to `build/period/load.svg`; it takes about three minutes and is not part of CI. `JOBS` sets how many ngspice runs go at once, one thread each. `make test` builds everything from source, runs the project's own checks, then runs the unit tests (the prediction tests read the record just built) on one core beside `signoff run signoff/stepsine.toml`, so that no core stands idle on a 2-core machine, prints `signoff/pending` and the unit tests' output, and then runs `make check-predictions`.

The rows of the generator are measured by two benches (see `doc/benches.rst`). `benches/tran.sp` runs one period of the whole generator from the all-on word and `benches/psrr.sp` adds a supply ripple in both stopped states. Each writes its waveforms into its run folder, and `python3 -m eisdrive.measurement.bench tran` or `python3 -m eisdrive.measurement.bench psrr`, started in that folder, prints their figures; `signoff run` calls it after each run, at tt, ss and ff, at 1.2 V and on 30 samples at tt. Until the top layout exists, signoff holds the schematic to each row. `make figures` draws the load current and its spectrum from the tt run of the last `signoff run` into `doc/figures/`. `signoff sim signoff/stepsine.toml tran3 --schematic --samples 0` runs three periods, the check of the all-on start; it is not part of CI.

## 2 Sign-off

The project signs off with the installed `signoff` command, which the project needs but does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list. The locked specification in `signoff/*.limits.toml` is copied from the shared lock with `make lock LOCK=<folder of the lock>` and is never edited here.

Once the top layout exists, signoff judges only the extracted netlist, so the 30 samples at tt on the schematic run outside CI. `make schematic-mc` runs them through `signoff sim` into `build/schematic-mc` on all cores and writes every figure of every sample to `records/schematic_mc.toml`, together with the date of the run and sha256 hashes of the netlist, the tran and psrr decks, the `[spice]` options, the kit's ngspice models, the source of `eisdrive/measurement` that the post scripts run and signoff's version, which sets the sample seeds. The record is committed. `make check-schematic-mc`, which `make test` runs before signoff, is the project's own check and not part of signoff. It fails when any of the six hashes differs from the current build's or a recorded figure misses the limit of its row, so the samples must be recorded again after every change to what they ran on. `make check-predictions`, also the project's own, holds the sizing record's predictions per corner to the row benches' figures in the report of the last `signoff run` (`REPORT=` names another run folder) and fails when the report or a figure is missing (see `doc/benches.rst`, section 10).

## 3 Views

The generated schematics, symbols and layout scripts are committed under `views/`, and the sizing record under `views/sizing/`. The first line of each names its generator. After a change to a record, a specification or the writer, `make commit-views` copies the new ones there. signoff's rebuilt check holds each committed view to the one just built.

## 4 Python packages

The tool uses numpy, scipy, pandas, jinja2, spicelib and klayout (for reading GDS), and pytest for its tests. All are taken from PyPI under their own names.
