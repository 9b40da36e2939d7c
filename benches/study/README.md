# Study bench

The study bench runs a cell under test between two sg13g2_inv_1 drivers on
each input and four sg13g2_inv_1 loads on each output, through the nine
frequency patterns of the hybrid-adder paper and one Euler circuit through
every ordered pair of input vectors. Its design, its figures and their
results are in `doc/study.rst`. `sprat/study.py` writes the decks, runs them
and reads the figures, and `sprat/sizing.py` holds the candidate adders and
their search.

The files in this folder are listed below.

| File | Content |
|------|---------|
| `study.sp` | deck of sprat_fa_hyb_1, sprat_fa_mirror_1 and the kit composite adder, for the sign-off bench `study`; written by `make deck`, and a test holds it equal to the generator's |
| `kit_adders.v` | the adders that a test maps onto the kit's cells with Yosys and ABC, to hold the kit composites of the deck equal to that mapping |

The bench is run as follows.

```
make study                     # every group at tt, extracted netlists where a layout exists
make study CORNER=ss
python -m sprat.study --mode schematic      # every cell under test as a schematic
python -m sprat.study report                # tables of the last run
make sizing                    # the candidate search at tt (not part of CI)
python -m sprat.sizing --report
```
