def empty_kit(root):
    """A kit folder with an empty netlist and model wrapper; returns its Liberty folder."""
    liberty_dir = root / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    spice_dir = root / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    models_dir = root / "libs.tech" / "combined"
    for folder in (liberty_dir, spice_dir, models_dir):
        folder.mkdir(parents=True)
    (spice_dir / "sky130_fd_sc_hd.spice").write_text("* empty\n")
    (models_dir / "sky130.lib.spice").write_text("* empty\n")
    return liberty_dir
