# Extracted netlists

`extracted/CELL.spice` is the kit's layout of each cell, extracted by `make extracted`, which runs `signoff extract
signoff/jeweller.toml CELLS --to build/extracted` and copies each netlist here. The files are generated and are not
edited. `cells/netlists.txt` names the cells that char simulates on them, and `.ci/run` extracts those cells again and
fails on any difference from the files here.
