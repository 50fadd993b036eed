# islotune

islotune sizes, lays out and extracts the DACEA position read-out on SKY130 from a chip's parameter file. The block is the pulse-driven capacitive divider of "Pulse-Drive and Capacitance Measurement Circuit for MEMS Electrostatic Actuators" (sections 2.1 and 2.2): a series capacitor C_S above the actuator C(t), switches M1 to M5 run from Reset, Disconnect and Hold, and two PMOS source followers that hold V_A and V_B. The position is read as VOUTP minus VOUTN.

## Set-up on a fresh machine

pip installs only the Python packages. These must already be on the machine: ngspice 45, Magic 8.3, netgen, KLayout, OpenVAF, xschem, `signoff`, the sky130A kit under `$PDK_ROOT`, and Python 3 with pip.

Build and sign off the reference chip:

    python3 -m pip install -e ".[test]" && make signoff CHIP=ref

The build takes about 10 s. The sign-off run after it takes about 7 minutes on two cores (425 s for the reference chip in `.ci/run` of commit b80cc00, doc/sizing.md). `signoff run` prints one line for each check as the check ends. The spec check, which runs every bench at every corner, and the faults check, which rebuilds the block with each planted fault, take most of that time (about 5 and 2 minutes) and print nothing until they end.

A chip of your own is signed off by the same command. Copy its chip file into `chips/`, with its `name` equal to the file's stem, and run `make signoff CHIP=NAME`. The build writes the chip's netlist, symbol and LEF abstract into `build/NAME/`, and signoff's lef check judges that LEF against the layout. Views are committed in `views/` only for ref, cs47, ref_vin3p0 and ref_load2p0, and only for these chips does sign-off also hold the committed views to the new build (the rebuilt check). `make signoff` passes `-D views=committed` to `signoff run` where `views/` holds a view of the chip, and `-D views=built` otherwise, and prints which it took and why. A chip name with no file in `chips/` stops make with one line.

Pass the tests (this is the project's test command, which CI runs through `.ci/run`; it builds both chips from source, runs pytest and then `signoff run` whole for each chip):

    python3 -m pip install -e ".[test]" && make check

## Tools

The machine's own tools are used where they lie. Magic draws the layout with the kit's device generators, OpenVAF compiles the behavioural model, xschem is used by the symbol test, and netgen and KLayout are run by `signoff`. `signoff` is a tool that this project needs. It is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row, fault, chip and view that is not built or not met yet, with its reason.

The Python packages are numpy, scipy, jinja2 and spicelib, with klayout for the guard-ring check and pytest for the tests. Every one of them is served by PyPI, so none is replaced.

## Use

    python3 -m islotune size chips/ref.toml     # sizing steps into build/ref/sizing.json
    python3 -m islotune build chips/ref.toml    # netlist, benches and layout into build/ref/
    make signoff CHIP=ref                       # signoff run signoff/dacea.toml -D variant=ref -D views=committed
    make signoff CHIP=cs47                      # the same for the second chip
    make signoff CHIP=ref_vin3p0                # a review chip at vin = 3.0 V (ref_load2p0: load = 2 pF), outside CI
    make signoff CHIP=env_cs068_a1p0_3p0        # an envelope chip with no committed views, judged on its own build's LEF
    make check CHIPS="ref cs47"                 # build each chip, pytest, then signoff run for each chip
    make tables                                 # remeasure the device tables (islotune/tables/)
    make envelope                               # size every chip of tests/cases/envelope/ into doc/envelope.md
    make mc CHIP=ref                            # pedestal and offset over 300 mismatch samples, outside CI
    make crossings CHIP=ref JOBS=4              # every bench at the crossings of corner, passives and VBUF, outside CI
    python3 -m islotune.crossings --note        # doc/crossings.md and its plot again from doc/crossings.csv
    make datasheet CHIP=ref                     # doc/datasheet_ref.md and its transfer plot from the chip's sign-off run
    make model CHIP=ref RUN=FOLDER              # models/dacea_ref.model, the behavioural model's cards, fitted to a sign-off run
    make model-check CHIP=ref                   # the model against the extracted block over an actuator staircase, into doc/model.md

`make crossings` runs every bench of one chip through `signoff sim` at each corner of signoff/dacea.toml, the four crossing corners included, at VBUF = 4.5 V and 5.0 V, then the mismatch rows at tt and 4.5 V, and a VBUF sweep from 3.9 to 4.4 V at ss and -40 C with the passives high and low. It prints each run's lines as they come, keeps each chip's figures in doc/crossings.csv, and writes doc/crossings.md and a plot of the gain error and nonlinearity against VBUF, for which matplotlib must be installed (`pip install -e ".[plot]"`). A run cut off part way is resumed, because a run whose folder holds the values of the same command is read again. With JOBS=4 for each chip and both chips at once on eight cores, the study of commit 032630d took 42 minutes for each chip. CI runs every row at the crossing corners, and again at 4.5 V at ss, -40 C and ff, 125 C with the passives at both extremes (the rows NAME_low_supply of signoff/dacea.toml).

The sizing reads the device tables in `islotune/tables/g5v0d10v5.json`, which `make tables` measures with ngspice at the five sign-off corners and which are committed as a generated file. `islotune size` prints one line for each step and writes every step's equation, inputs and result to `build/CHIP/sizing.json`, in a folder that replaces the whole of `build/CHIP`, so that no netlist or layout of an earlier sizing is left beside it. `islotune build` then draws the layout, runs `signoff extract` on it and prints C_P at VB from an AC run of the extracted netlist in the hold state (M5 off), with the offset that C_P adds by equation (2). The hold node that M5 joins to VB while tracking is printed apart, because CHB is never reset and adds no offset. A VB to VA coupling counts with C_S. It is printed in steps of 0.1 aF, and as none where the run reads less, which is the AC solution's noise on a block with no capacitor between the two. Each wide track is printed with the peak current that it was sized for, V_IN / R_on of M2 as the reset starts (VA, VB and VSS) or of M1 as the recharge starts (VIN).

## Chip file

A chip file is TOML, and every key but vbuf must be given. A value may carry its unit (`cs = "100 pF"`).

| Key | Unit | Accepted | Reference chip |
|---|---|---|---|
| name | | the file's stem | ref |
| vin | V | below 0.9 vbuf, with V_B at least 2.5 V while tracking | 3.3 |
| cs | pF | 1 to 1000, with equation (1) within 0.5% of full scale of a line over the actuator range | 100 |
| actuator_min, actuator_max | pF | 0.01 to 10, rising | 0.5, 4 |
| pulse | ns | 10 to 10000, at most a tenth of the period | 250 |
| rate | kHz | 1 to 1000 | 50 |
| vbuf | V | the sign-off supply, taken when the key is left out | 5.0 |
| load | pF | 0.1 to 100 | 1 |

The name must be the file's stem, because sign-off and its faults rebuild `build/NAME` from `chips/NAME.toml`. Each range of cs, the actuator, pulse, rate and load spans at most a factor of 1000, so a value given in farads or in a unit a thousand times off (fF, Hz, us) is refused under its own key with the unit named, before a check of two keys could blame the other one. A file that starts with a UTF-8 byte order mark is refused with that reason, because the TOML reader does not take it.

The chip file's vbuf must equal the sign-off supply, which is the vdd of every `[[corner]]` in `signoff/dacea.limits.toml` (5.0 V), and a chip file without vbuf takes that value. The benches apply signoff's `{vdd}` to VBUF and to the high level of R, D and H, whatever the chip file says, so a block sized for another vbuf would be signed off at a supply it was not sized for. A vbuf over the 5.5 V rating of the g5v0d10v5 devices, or one that puts a gate drive or bias outside the range that the device tables measure, is refused with that bound before the supply is compared. The block must keep every row down to a low supply of 0.9 vbuf (4.5 V), so vin must stay under it, and the gate drive of M1's nfet half at the low supply must lie inside the tables too. A bound on vbuf less vin (the low supply above vin, or a gate drive or bias that both set) is charged to vin when vbuf is the sign-off supply, because vbuf cannot move, and to vbuf otherwise. The actuator range is compared as the benches write it (`%g`, in pF), so ends that print as one value are refused under actuator_max.

A chip file that fails its checks stops the command with one line that names the key, and nothing is written to `build/`. A sizing step that cannot be met stops with the step and its numbers. In both cases an earlier build of that chip stays as it was, because every build is made in a staging folder and swapped in only when it is whole.

## Ports and views

The block has ten ports. Their names and order are those of the subcircuit, the benches' instance, the layout's labels, the xschem symbol and the LEF abstract, which are all rendered from the table in `islotune/ports.py`. The controls swing between VSS and VBUF. Readings are valid while the pulses run continuously. The first reading after power-up, after a pause in the pulses or after VBUF returns must be discarded. Leakage has then charged C_S, so the first reset drives VB below VSS until M3's drain junction to the substrate conducts, and takes M3's gate beyond the 5.5 V rating for that transient. The followers are sized for the chip file's load, which the block draws as CLP and CLN, and the settling figures hold with no further load on VOUTP and VOUTN.

| Port | Direction | Domain | Level | Function |
|---|---|---|---|---|
| VBUF | supply | VBUF | vbuf of the chip file (5.0 V) | follower supply, control inverter and bias branch |
| VIN | supply | VIN | vin of the chip file (3.3 V) | actuation voltage, the top level of the divider |
| VSS | ground | VSS | 0 V | substrate and return |
| R | input | VBUF | 0 or VBUF | Reset, M2 and M3 pull VA and VB to VSS while it is high |
| D | input | VBUF | 0 or VBUF | Disconnect, M1 opens VIN from VA while it is high |
| H | input | VBUF | 0 or VBUF | Hold, M4 and M5 open and the follower gates hold while it is high |
| VA | inout | VIN | 0 to VIN | top plate of C_S |
| VB | inout | VIN | 0 to VIN | bottom plate of C_S and top plate of the actuator |
| VOUTP | output | VBUF | VA + V_SG of M6 | follower of VA |
| VOUTN | output | VBUF | VB + V_SG of M7 | follower of VB |

VBUF must be up whenever VIN is, because VIN, VA and VB reach p+ diffusions of M1P, M4 and M5 in VBUF's n-well.

`islotune build` writes the netlist (`dacea_NAME.spice`), the symbol (`dacea_NAME.sym`, with the inputs and the divider pins on the left, the outputs on the right, the supplies at the top and VSS at the bottom) and the LEF abstract (`dacea_NAME.lef`) into `build/NAME/`. Magic writes the LEF from the drawn layout as a CLASS BLOCK macro, with each pin on its own metal and every other metal under OBS, and the build stops where its pins are not those of the table, in order, with their direction and use. The symbol includes the netlist of the same name from its own folder, so that xschem writes no empty subcircuit for it. `make views CHIP=NAME` copies the three views into `views/`, where they are committed for ref, cs47, ref_vin3p0 and ref_load2p0, and sign-off fails where a committed view differs from the one just built. Any other chip's views stay in its build folder, where the LEF is judged by signoff's lef check.

The behavioural view, `models/dacea_divider.va`, has the same ports. OpenVAF compiles it and ngspice loads it as OSDI, with one `.model` card for each sign-off corner in `models/dacea_NAME.model`, fitted to the rows of a sign-off run. `make check` holds it to each chip's extracted block over a staircase of six actuator values at tt and at ff and 125 C, within 1% of full scale at every sampling instant and 20% on every settling time, and doc/model.md records the figures. The datasheet of each chip, `doc/datasheet_NAME.md`, is generated from a whole sign-off run, and names its commit, its run and the sha256 of its report.json.

## Layout of the repository

| Path | Contents |
|---|---|
| `islotune/` | chip file checks, equations (1) and (2), device tables, sizing steps, rendering, layout, bench post scripts, command line |
| `templates/` | the block netlist, the Magic script and the benches, as Jinja2 templates |
| `chips/` | chip parameter files (`ref.toml` is the reference chip, `cs47.toml` the second chip of 47 pF with a 1 to 2 pF actuator) |
| `views/` | the generated netlist, xschem symbol and LEF abstract of the chips whose views are held to their builds |
| `models/` | the behavioural Verilog-A view and its generated parameter cards for each chip |
| `signoff/` | the sign-off configuration (`dacea.toml`), the part for committed views (`views_committed.toml`) and the part for a chip judged on its own build (`views_built.toml`), the locked copy of the limits and the list of open items |
| `tests/` | pytest; `cases/` holds the project's own inputs, `faults/` the planted faults, `misses.md` the failing cases that are kept |
| `doc/` | design notes (`sizing.md`, `layout.md`), the generated chip envelope (`envelope.md`), the generated crossings study (`crossings.md`, from `crossings.csv`, with `crossings_vbuf.png`), the generated datasheets (`datasheet_NAME.md` with `datasheet_NAME_transfer.png`), the generated record of the model check (`model.md`), the bench run time (`benches.md`) and the design review table (`design_review.rst`) |
