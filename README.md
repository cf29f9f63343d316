# densetap-sizer

densetap-sizer sizes, draws and signs off one tap of an analog FIR self-interference canceller on IHP SG13G2 1.2 V devices, for a 1.7 to 2.2 GHz full-duplex receiver. The tap follows the RF canceller of the Zhang dissertation (section 4.4.1) and ISSCC 2017 paper 18.1. In this release the tap holds its delay cell: a series cap_cmim attenuator C1 per side with an rhigh bias resistor to vss, an RC-CR all-pass lattice of rppd and cap_cmim, a PMOS source follower per side that drives the next tap (nx_p, nx_n), and a constant-gm bias reference with a cascoded NMOS mirror, its start-up and a follower bias line that is decoupled to vdd, so that supply ripple stays below −35 dB at the follower outputs. The p and n halves of the layout are mirror images about the cell's centre line, with the lattice between them. The 7-bit inverter-based Gm stage is designed at schematic level and simulated from its schematic, but it is not laid out yet, so the signed-off cell is still the delay cell. The five-tap canceller and the polyphase quadrature generator come in a later release.

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input from the PA transformer, AC coupled by C1 |
| nx_p, nx_n | output | buffered delayed signal that drives the next tap |
| vdd, vss | supply | 1.2 V supply and ground |

The whole tap adds the gain stage's ports. Its schematic is xschem/whole/tap.sch.

| Port | Direction | Description |
|---|---|---|
| out_p, out_n | output | differential output current into the receiver input |
| sign | input | gain polarity, 0 for non-inverting |
| b5 ... b0 | input | gain magnitude, binary weighted, b0 is one unit |

Every control input is a static 1.2 V level. The gain stage is made of six binary slices of split-gate inverter units (63 a side, in a common-centroid row with dummies). The p-side and n-side units of a slice share an NMOS tail to vss and a PMOS tail from vdd, which the gain stage's own cascoded constant-gm reference sets. The gates take each follower output through one coupling capacitor per device type, with no switch in the input path. Each slice output reaches the straight output, the crossed output (sign 0, because the inverter inverts) or a dump node held at the receiver's level through transmission gates, so every unit stays biased at every code. The gate lines reach the gates through 4.79 Mohm rhigh filters into cap_cmim banks to vss, so the gates and the PMOS tail nodes stay quiet from 6 kHz up and supply ripple meets the units only as a common-mode tail current (doc/hand_calculation.rst, section Gain stage). On this release's schematic (`make gain GAIN_CORNERS=all`) the codes are monotonic with both signs at every corner, the power is 1.28 mW at ff_hot, the array's current moves at most 1.68 %/V with vdd, and the delay moves at most 0.50 ps between codes. The ripple figures hold from 10 kHz up only, where the ripple bench starts: there the fixed 3-sigma figure at code +1, with the units' threshold and length mismatch, reads 32.1 dB at ss_cold to 35.4 dB at sf against 30 dB, 20 Monte Carlo samples at tt read 35.1 to 51.3 dB (`make gain-tt`), and at ss_hot, where the fixed figure is withdrawn, 100 samples outside CI read 30.05 dB at worst (doc/hand_calculation.rst, section Monte Carlo against the figure). The row binds down to DC, and below 10 kHz it fails at ss_hot and ss_cold, because below the filters' corner the gate lines and the PMOS tail nodes follow vdd. The whole tap as sized also misses the area row: its transistors and resistors alone take more than 20000 µm² before any well, tap or wiring, and the area that sign-off reports and passes is the delay cell's alone. signoff/pending gives the figures.

The delay and supply benches carry the gain stage itself on every follower output, from its schematic, with its outputs on the receiver's 25 ohm (Hand calculation of the delay cell, section Gain stage load). The delay bench runs codes +0, +63 and -63 and takes the worst of each figure. The gain stage's rail resistors RN and RP, one rppd bar of about 1 kohm each, put a real part on every follower output that damps the follower and flattens the group delay, and a larger C1 wins back the gain that this costs (Hand calculation of the delay cell, section Re-centring on the gain stage). The signed-off cell reads 63.4 to 83.3 ps over the corners with a spread of at most 11.1 %, each 5 % inside its limit, a gain of 0.132 to 0.139 at 1.95 GHz and a supply ripple at nx of -35.1 dB at worst (ss_hot), and the halved-capacitor fault fails by 5.1 ps (`make signoff` on this release's design point; the delay cell was re-centred at commit 0e601f3 on a heavier gain stage). An earlier pass centred the delay cell on a fitted equivalent of this load, 110 fF in series with 36 ohm, and left the spread at 16.9 %.

The design point is design/tap.yaml, and doc/hand_calculation.rst derives it. The sizer sweeps its own gm/ID and mismatch tables of sg13_lv_nmos and sg13_lv_pmos in ngspice at every corner, and a small-signal model of the delay cell built on them predicts the extracted delay within 0.2 to 2.3 % at every corner (doc/device_tables.rst, `make study` at commit f8f9b50). The delay cell's sizes were moved with the model beside the schematic benches (`python3 study/delay_recentre.py`, `python3 study/delay_search.py`). From it the project writes the xschem schematic (xschem/tap.sch, generated by densetap.schematic), netlists it with xschem, and draws the layout with klayout.db and the kit's SG13_dev PCells (layout/tap_layout.py).

## Group delay

![Group delay of the tap against frequency at the seven corners](doc/group_delay.png)

Group delay of one tap against frequency at the seven corners of the specification, from the delay bench of `make signoff` on this release's design point (commit 49cba67) at code +0, on the netlist extracted with wire resistance and capacitance, with the follower well junctions and the gain stage on every follower output. The dashed lines are the limits of 60 ps and 100 ps. `make plot` draws it from the last sign-off (densetap/plot.py).

## Set-up and use

You need a machine of the project's kind, with ngspice, xschem, KLayout, Magic, Netgen, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk) and the `signoff` command. Both commands below create the Python environment in build/venv first (numpy, PyYAML, matplotlib and pytest from PyPI).

Run the main job, which builds the schematic, the netlist and the layout from source and signs off the tap on the default specification:

    make signoff

Run the tests:

    make check

`.ci/run` does both, sweeps the device tables from scratch first, builds every view anew, prints the delay model beside both delay benches (`make study`), draws the pictures of doc/ again into build/figures, measures the latch-up distance of the GDS (`make latchup`), prints the symmetry table of the extracted netlist (`make symmetry`), runs the gain stage's benches at tt (`make gain-tt`) and prints signoff/pending at the end.

## Sign-off

The project needs the tool `signoff`, which is installed and tested on the machine (read `signoff help`). It is configured in signoff/tap.toml, which includes the locked specification signoff/tap.limits.toml. `signoff run signoff/tap.toml` runs the kit's KLayout DRC, LVS with Magic and Netgen, extraction of wire resistance and capacitance with Magic, the project's benches (benches/*.sp) on the extracted netlist at all seven corners, the goals and the planted faults. Magic's rules for the kit extract no well capacitance, so the layout generator writes each follower's n-well junction to the substrate as the kit's ddnwpsub diode beside the GDS (build/gds/tap.wells.spice), and every bench includes it. signoff/pending records this gap in the row extraction:well_junctions. The benches are the delay bench, the start-up bench (supply current after a ramp from 0 V and the saturation margin of each follower current source) and the supply bench (vdd ripple at nx_p and nx_n from 10 kHz to 100 MHz). Every MOS has a body tap as tall as its active beside it, and a second one at its gate end when the active is 18 µm wide or wider, because the kit's latch-up rules (LU.a, LU.b) allow at most 20 µm from any part of an active to its tie. The kit's KLayout deck, which signoff runs, passes a whole N+ active under LU.b when any part of it lies within an octagon grown 20 µm about a substrate tie, so `make latchup` (densetap/latchup.py) measures the distance from every part of N+ Activ outside NWell to the nearest substrate tie and fails beyond the kit's 20 µm. CI runs it on the GDS that signoff judges. On this release it reads 10.47 µm at worst, in the middle of each nc decoupling NMOS (MCN1 and MCN2, an active of 19.3 µm x 20 µm). Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, fault and part that is not met or not built yet, with its reason.

The locked files are copied into the project by command:

    rsync -rl --exclude pending ../shared/lock/ .

## Other commands

| Command | What it does |
|---|---|
| `make schematic` | writes xschem/tap.sch and xschem/tap.sym from the design point |
| `make netlist` | netlists the schematic with xschem into build/netlist/tap.spice, and the whole tap's schematic into build/netlist/whole/tap.spice with the nodesets that its benches take as their first guess (densetap.nodeset, an operating point at tt); writes the gain stage alone into build/netlist/tap_gain.spice and the delay cell's nodesets of the delay and supply benches (densetap.gain_netlist) |
| `make gds` | draws build/gds/tap.gds |
| `make corners` | prints the operating point at every corner on the schematic netlist, with the reference current's sensitivity to vdd and the follower current sources' saturation margin |
| `make tables` | sweeps the gm/ID tables of both lv devices at every corner, the mismatch table of MOS pairs and the mismatch table of rppd, rhigh and cap_cmim pairs into build/tables, skipping a table that was swept from the same kit files (doc/device_tables.rst) |
| `make schematic-delay` | runs the delay bench on the schematic netlist at every corner for the study; it misses group_delay_min at the fast corners, because the schematic holds no wiring |
| `make study` | prints the first-order all-pass delay of 500 ohm and 160 fF beside the dissertation's 65 ps, the project's three-term estimate, and the small-signal model at every corner beside the schematic and the extracted delay bench, with the difference in percent (doc/first_order_study.rst, doc/device_tables.rst); with `--require` it fails when a table is missing or the model lies more than 5 % from the extracted least or largest delay at tt, ss_hot or ff_cold |
| `python3 -m densetap.model` | prints the model's least and largest delay and spread at every corner, with `--wiring none`, `estimate` or `extracted`, and the gain stage's load on each follower output at 1.95 GHz as a series C and R |
| `make figures` | draws doc/gmid_nmos_pmos.png, doc/ft_gmid.png, doc/mismatch_gm.png and doc/model_delay.png from the tables and the last sign-off |
| `make latchup` | prints the distance from every part of N+ Activ outside NWell in build/gds/tap.gds to the nearest substrate tie, farthest first, and fails when one lies beyond the kit's LU.b distance of 20 µm |
| `make symmetry` | prints, for each differential pair, the capacitance of each side to every other net in the netlist of the last sign-off, and fails when the sides differ by more than 2 % or a signal net couples more than 1 fF into a bias net |
| `make plot` | draws doc/group_delay.png from the delay bench of the last sign-off |
| `signoff sim signoff/tap.toml delay --schematic` | runs the delay bench on the schematic netlist at every corner |
| `make gain` | runs the whole tap's benches on its schematic with `signoff sim signoff/tap_whole.toml`: the delay, power and bias benches at every corner, the codes bench at tt and the ripple bench at every corner without its samples (GAIN_CORNERS=all runs the codes bench at every corner, and GAIN_SAMPLES adds the ripple bench's samples). It exits 1 while a row is missed on the schematic |
| `make gain-tt` | runs the codes, ripple and bias benches of the whole tap's schematic at tt with their Monte Carlo samples, and fails when signoff misses a row that signoff/pending does not hold open, or cannot measure one (densetap/open_rows.py); a stretch row that no goal bounds and a row judged outside its own corners are left out, as signoff gates nothing on them. CI runs it |
| `python3 study/delay_recentre.py --set KEY=VALUE --whole` | prints, for a design point with entries overridden, the delay model beside the schematic delay bench, the whole tap's delay bench at code +0, the cell gain, the start-up current, the source margin and the supply ripple at every corner; `study/delay_search.py N` runs the recorded random sizing search N and `study/array_load.py` reads the gain stage's load on the follower outputs beside the model's, also with `--set` |
| `python3 -m densetap.cell_gain --corner NAME` | prints the hand calculation of the cell gain at 1.95 GHz (attenuator, lattice and follower) |
| `python3 study/gate_networks.py --set KEY=VALUE --corner tt` | prints for a design point with entries overridden, at every corner or those named, the ripple figure at code +1 with its terms' peaks, the worst code, a_n and a_p, the in-band transconductance, the full-scale gain, the ripple at nx and the noise of RN and RP (`--parts ripple`), the output current's group delay at codes +1 and +63 (`band`) and the whole tap's delay at code +0 (`spread`) |
| `python3 study/gain_attempts.py --corner tt --set KEY=VALUE` | prints the 3-sigma ripple figure at code +1 by the first release's method (a fixed gm mismatch per device type) for a design point with entries overridden, such as `--set 'gain.tail_p={"w": 1.5, "l": 0.5, "ng": 1}'`; the other scripts in study/ print the gain stage's operating points, supply sensitivity, AC terms and the paper figures of option B |

## Packages

Every package named in the owner's requirements is served here except CACE, whose datasheet is not built yet (signoff/pending, unbuilt:bench:cace). No package was replaced by another.
