# Study bench

The study bench repeats the test bench of the hybrid-adder paper (section III)
with the kit's cells around the cell under test. Each input is driven from an
ideal source through two sg13g2_inv_1 in series, and each output carries four
sg13g2_inv_1 (a fan-out of four). The cell, its drivers and its loads each
have a supply of their own, and a second set of drivers with no cell gives
the energy that the drivers spend on themselves.

`sprat/study.py` writes the decks, runs them and reads the figures. The deck
of the adders is committed here as `study.sp` for the sign-off bench `study`,
and `make deck` writes it again (a test holds the two equal).

| File | Content |
|------|---------|
| `study.sp` | sprat_fa_hyb_1, sprat_fa_mirror_1 and the kit composite adder, generated |
| `kit_adders.v` | the adders that Yosys and ABC map onto the kit's cells, for the composite's test |

The stimulus is one transient. After a 5 ns settle interval come the nine
frequency patterns of the paper's Table III (fh 200 MHz, fm 100 MHz, fl
50 MHz, fmd = fm 2.5 ns late), 20 ns each, and then one Euler circuit through
the 56 ordered pairs of input vectors, 2.5 ns a vector. A cell with two inputs
takes the first two columns of the table and the 12 pairs of its four
vectors.

The figures are listed in the table below.

| Figure | Definition |
|--------|------------|
| own energy | charge from the cell's supply over the nine patterns, times VDD |
| drivers' share | charge from each pin's drivers less that of the drivers with no cell, times VDD |
| total energy | own energy plus the drivers' share; `energy_ratio` is the hybrid adder's over the mirror adder's |
| loads | the load inverters' own supply, reported beside the total and not part of it |
| charge a pin | the drivers' charge into that pin, in fC |
| delay | from the last 50 % crossing among the switching pins to the last 50 % crossing of the output in the vector, for the significant pairs of the truth table |
| glitch | one pair of 50 % crossings of an output, within one vector, beyond those the truth table needs |
| average power, PDP | total energy over 180 ns, and that power times the worst delay of either output |

A run fails when a figure is missing or garbled, when an output ends a vector
on the wrong side of VDD/2, or settles within 0.2 ns of the vector's end.

```
make study                     # every group at tt, extracted netlists where a layout exists
make study CORNER=ss
make sizing                    # the candidate search at tt, schematic netlists
signoff sim signoff/sprat.toml study --schematic
```
