# gumwood-cells

gumwood-cells is a Python library of analog layout primitives for IHP SG13G2, and the photon-counting receiver
front end that is built from them. Each primitive writes its SPICE subcircuit from a Jinja2 template, a Magic Tcl
script that places the kit's own SG13_dev device cells and draws the wiring, dummies and guard rings, and a
geometry check that reads the GDS and proves the matching structure is really drawn.

| primitive | class | test cells |
|---|---|---|
| matched npn13G2 array, common centroid, one ring of dummies, substrate guard ring | `NpnArray` | `gw_npn_1x1` (cross-quad), `gw_npn_1x8` (3 x 3 core, single unit in the centre) |
| guard ring, substrate (ptap) or n-well (ntap), closed Metal1 strap contacted along every side | `GuardRing` | `gw_ring_sub` (around an npn13G2), `gw_ring_nwell` (around a PMOS) |
| MOS current mirror, sg13_lv_nmos or sg13_lv_pmos, 1:N, interdigitated or common centroid, end dummies, source track fed where every group sees the same drop, named drain tracks kept apart, in a guard ring | `MosMirror` | `gw_nmirror_1x1` (two rows, AB over BA), `gw_nmirror_1x4` (BBABB), `gw_pmirror_1x2` (BAB), `gw_nsink_1x1` (the channel's sinks, AB over BA at 100 uA), `gw_nsink_1x1_row` (the same in one ABBA row) |
| cross-coupled pair in ABBA, end dummies, in a guard ring | `CrossPair` | `gw_ncross`, `gw_pcross` |
| rppd pair, interdigitated segments in series, 1:N by segment count, end dummies, substrate guard ring | `ResistorPair` | `gw_rppd_1x1` (DABBAD), `gw_rppd_1x4` (DBBABBD) |
| cap_cmim array, common centroid core, one ring of dummies | `CapArray` | `gw_cmim_1x1` (4 x 4 core in a 6 x 6 grid) |

`doc/primitives.rst` gives each primitive's ports, layout and measured figures. `doc/gw_channel.rst` holds the
counting channel: the link as its study chose it (conveyors, folded link, decision stage, the `VREF` window and the
threshold budget), the channel schematic `gw_channel` (`gumwood/templates/channel.spice.j2`), its benches and its
rows at every corner. `doc/gw_bandgap.rst` holds the reference: its sizing (`gumwood/bandgap_sizing.py`), the
schematic `gw_bandgap` (`gumwood/templates/bandgap.spice.j2`), its benches and its rows at every corner. Open work is
listed in `signoff/pending`.

## Use

    make          # creates .venv, then exports the device cells and writes netlists, layouts and benches into build/
    make test     # make, then pytest, the geometry checks and signoff run on every configuration

These two commands do the whole set-up on a fresh clone. They need the IHP SG13G2 kit under `$PDK_ROOT`, Python
3.11, and ngspice, Magic, KLayout, OpenVAF and `signoff` on the path. `make` creates `.venv` and installs the
package with its test extras there, and does it again whenever `pyproject.toml` changes. `.ci/run` checks the
tools and the kit and runs `make test`.

`make schematics` writes the channel's netlist, `build/spice/gw_channel.spice`, and `make benches` renders the
ngspice decks of `benches/` into `build/benches/` with the stimulus lists beside them: the specification's three
trains, and the project's `recovery` (each amplitude from 5 uA to 1.25 mA followed 2 ns later by 5 uA) and `tail`
(pulses with an exponential fall), and `pulse5u_wired` and `alt125_wired`, two of the trains with the layout's wiring
allowance on the channel's nets. `gumwood.stimulus` builds any sequence of Gaussian or tailed pulses, for
example `Sequence("mine", (tailed(5e-9, 125e-6, 400e-12), Pulse(9e-9, 5e-6))).check()`. The train benches
are counted by `python -m gumwood.counting LIST WAVEFORM`, which prints `missed`, `extra`, `quiet_counts`,
`delay_ps` and `weak_counts`.

The `lone` bench sends ten pulses from 5 uA to 1.25 mA, evenly spaced in log amplitude and 10 ns apart, three
times: as Gaussians, with a 600 ps exponential fall, and with a 10 % undershoot (`undershooting(peak, amplitude)`, a
negative Gaussian lobe of twice the pulse's sigma, centred six sigma after its peak). Each pulse must make exactly
one count. `random_train(seed)` draws 16 pulses of log-uniform amplitude in the same range, at least 1.2 ns apart,
and `make benches` writes the trains of `RANDOM_SEEDS` as `random_1` to `random_5`. The random trains are study
benches of `studies/decision.toml`, with no row in `signoff/channel.toml`.

`python -m gumwood.datasheet build/signoff/channel/spec/values.csv --config
signoff/channel.toml` prints every row at every corner as a reStructuredText table.

`signoff/channel_benches.toml` holds `gw_channel` and its benches. `signoff/channel.toml` adds the locked
specification and the project's rows at the four locked corners; `signoff/channel_crossings.toml` adds the crossing
rows on `pulse5u`, `alt125` and `lone` at three crossings of the decision path study, in a file of their own because
signoff runs every row that names no corners at every corner of its file. The `recovery`, `tail` and `lone` benches
also print the largest forward VBC of every npn13G2 (`gumwood.vbc`), and `pulse5u_margin` runs `pulse5u` at ss_hot
with `IREF` raised by the threshold Monte Carlo's abs(mean) + 3 sigma from `benches/margin_5u.toml`. `alt125_bandgap`
runs `alt125` with `gw_bandgap` drawing `IBIAS` at the corner's own value, so `gw_bandgap` is a cell of
`signoff/channel_benches.toml` too. `alt125_ibias` and `pulse5u_ibias` take `IBIAS` from the parameter `ibias`
(`signoff sim signoff/channel.toml alt125_ibias --at ibias=11.72u`); no row runs them.

`make check` runs the geometry checks on the built cells. `make npn-study` runs the study behind
`doc/reports/npn_ratio.rst`, and `make ring-study` the one behind `doc/reports/ring_contacts.rst`.
`make link-study` runs the channel's conveyor-to-decision link study, which writes
`doc/reports/link_study.rst` and prints the Q2 and `VREF` window tables of `doc/gw_channel.rst`; it takes a few
minutes on two cores. `make repair-study` runs the attempts at the channel's decision path on the counting
benches at every corner and writes `doc/reports/channel_repair.rst` (about an hour on two cores). `make crossings`
runs `pulse5u`, `alt125`, `alt1m25`, `recovery`, `tail` and `lone` at the six crossings of `studies/decision.toml`
(about 16 minutes with the default `JOBS=2`) and prints missed / extra / delay_ps for each bench and crossing.
`studies/crossings.py --benches B,... --crossings C,... --rst FILE` runs a subset and also writes the table in
reStructuredText, and a value that no run gave is printed as `failed` and makes the command exit non-zero.
`make decision-study` runs the decision path study and writes `doc/reports/decision_study.rst`. It studies today's
channel and each studied variant of `gumwood/blocks/variants.py` whole: every train at the four corners and six
crossings, a 200-sample threshold Monte Carlo at each corner, the threshold budget by sensitivity, the delay node by
node, the 5 uA count margin, forward VBC, 40 mismatch samples of `pulse5u` at ss_hot, power at tt, the devices'
drawn area (`gumwood/area.py`) and, for today's channel, the routes on paper (`gumwood/routes.py`). It screens every
recorded attempt of the variants on `pulse5u` and `lone` at the four corners, with a 40-sample threshold Monte Carlo
at tt, and runs the chosen route and its resizings beside today's channel on `pulse5u`, `alt125` and
`pulse5u_wired` at the four corners, with the first buffer's room at rest (`--in-channel`). It then writes the variants side by side against the budgets, with the choice among them. The whole study
takes about two and a half hours with `JOBS=8`. Each study keeps its finished parts in
`build/decision/[VARIANT/]results.json`, and the attempts keep theirs in `build/decision/attempts/results.json`, so
the parts run apart: `studies/decision.py --variant diode_loaded_4`, `--attempts`, `--parts pulse5u_mc,power` on
saved results, `--resume` after a stop, and `--report-only` to write the report. A variant's
netlist stands in for `build/spice` through the `netlists` entry of `signoff/channel_benches.toml`. Its instruments also run
alone:

| command | gives |
|---|---|
| `python -m gumwood.budget --corner tt --jobs 4 --out DIR` | the threshold shift of each device's mismatch draws at +1 sigma, by device, stage and draw |
| `python -m gumwood.delay LIST PATH` | post script of the `delay` benches: each stage's delay and the input pole |
| `python -m gumwood.vbc FILE` | post script of the `vbc_*` benches: the largest forward VBC of each npn13G2 |
| `python -m gumwood.margin search --corner ss_hot --out DIR` | the largest `IREF` at which every 5 uA pulse is still counted |
| `python -m gumwood.held FILE` | post script of the `held` bench: the swing of the detector's Q2 collector over the last 8 ns of a held input, and the edges of `OUT` after its first rise |
| `python -m gumwood.clamp_loop` | command of the `clamp_loop` bench: the detector conveyor's loop broken at Q2's collector, and its least phase margin over DC inputs from 0 to 1.25 mA |
| `python -m gumwood.noise density` | command of the `noise` bench: `.noise` of `DD` - `DR` at the switching point and its density referred to `IN` |
| `python -m gumwood.noise train LIST` | command of the `pulse5u_noisy` bench: `pulse5u_48`, 48 pulses of 5 uA, with a current of that density added at `IN` from the row's `noise_seed` |

`make sizing` prints the channel's paper calculation from `gumwood/sizing.py` and the reference's from
`gumwood/bandgap_sizing.py`. `make schematics` also writes `build/spice/gw_bandgap.spice`, the reference
(`doc/gw_bandgap.rst`); its `loop` bench is a command, `python -m gumwood.loop`, that opens the `VREF` loop in a copy
of the netlist and prints the phase margin, and `python -m gumwood.fallback` prints the core's fall-back point
against the start-up's release point (`signoff sim signoff/bandgap.toml fallback`).

## Sign-off

The project needs the `signoff` command, which judges what the project has built: the kit's DRC and LVS,
extraction, and the benches on the extracted netlists at every corner of the locked specification in
`signoff/*.limits.toml`. `make signoff` runs it on `signoff/primitives.toml`, `signoff/channel.toml`,
`signoff/channel_crossings.toml` and `signoff/bandgap.toml`; the channel and the reference have no layout yet, so
their rows are held on the schematic. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, and is not a sign-off.

## Example

```python
from gumwood import devices
from gumwood.primitives.npn_array import NpnArray

array = NpnArray("my_npn_1x8", ratio=(1, 8))
devices.export(array.devices(), "build/devices")
array.write_spice("build/spice")
gds = array.draw("build/devices", "build/gds", "build/magic")
for finding in array.check(gds):
    print(finding.check, finding.passed, finding.text)
```

`doc/` holds the design review table (`doc/design_review.rst`) and short reports.
