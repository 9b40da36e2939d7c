# Review decks

These ngspice decks simulate, at schematic level, the four cases raised against the full-adder plan, using the kit's PSP models and the subcircuits in `sprat_cells.sp`.
Each deck prints its figures as `name = number` lines, and the runner copies it with the kit's `.spiceinit` into its own folder under `build/review/`, checks that every printed figure is present and numeric, and writes a table to stdout.

```
python -m sprat.review [--corner tt|ss] [--case NAME]
```

| deck                  | case                                                 | corners |
| --------------------- | ---------------------------------------------------- | ------- |
| `case1_sum_load.sp`   | load on S against the B-to-CO delay                  | tt      |
| `case2_side_state.sp` | A-to-CO delay at the two side states where CO = A    | tt      |
| `case3_weak_carry.sp` | CO levels of an adder whose A carry gate has no PMOS | tt, ss  |
| `case4_mux_chain.sp`  | four muxes in a chain against four single stages     | tt      |
