# Base floating resistor

This folder holds the 16-device floating resistor, the threshold-independent circuit of Elwan, Mahmoud and Soliman with M16 biasing the level shift M15. It is the circuit of attempts 1 and 2 of "Floating resistor results" and of its section Closing bias_speed, and the base that the rival in `studies/closing/rival` is compared with. You find its schematic and symbol in `floating_resistor.sch` and `floating_resistor.sym`, its sizing code in `sizing.py` and the sizes that code chose in `sizing.toml`. The sizing study in `studies/closing/sizing` and the bootstrap study in `studies/closing/bootstrap` import this `sizing.py` and start from this netlist, so they keep working on the 16-device circuit when the project's cell in `floating_resistor/` changes.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| M1, M2 | nfet | 3.95/17 | port pair |
| M3 to M6 | pfet | 2/20 | bias pairs and followers |
| M7, M8, M11, M12 | pfet | 30/18 | PMOS mirrors (diodes M7 and M11) |
| M9, M10, M13, M14 | nfet | 1.15/18 | NMOS mirrors (diodes M9 and M13) |
| M15 | nfet | 39/17 | level shift |
| M16 | pfet | 0.42/20 | bias of M15 |

## Running it

You netlist the schematic with

    studies/closing/base/netlist.sh

The script netlists `floating_resistor.sch` as the Makefile netlists the cell (xschem with a home of its own and `set lvs_netlist 1`) into `build/floating_resistor.spice` beside it, and fails when the log shows an error or the netlist a missing symbol.

You run the sizing again, with its report at every corner, with

    python3 studies/closing/base/sizing.py
    python3 studies/closing/base/sizing.py --write studies/closing/base/sizing.toml

The second command also writes the chosen sizes, which are the committed ones.

The benches are the project's own, so you make their decks with `make netlists` first. The sizing study's candidate `base` holds these sizes, and its configuration points the benches at a copy of this netlist. You run them with

    python3 studies/closing/sizing/candidate.py base
    signoff sim studies/closing/sizing/base/floating_resistor.toml tune lin op --schematic --out build/signoff/base

or with `python3 studies/closing/sizing/run.py base`, which also keeps the figures in `build/closing`. Note that on the benches that this circuit runs on (below), the posts of the tune, hand, op and tempco benches characterise the kit with the project's `floating_resistor/sizing.toml` of that commit and not with the sizes here, so their hand figures are those of the base only while that file holds the same sizes. The project's present posts read the sizes of the netlist the run simulated.

The project's benches now carry the nodeset of the circuit that goes to layout (`floating_resistor/tb/nodeset.spice`), which names inner nets this circuit lacks, and ngspice stops on a nodeset of a net that does not exist. To run this circuit or the rival on the benches, you check out the benches and posts of commit 7189e89, the last one before the nodeset, as the figures of the results page were made on benches of that age or older.
