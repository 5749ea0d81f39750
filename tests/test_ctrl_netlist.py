import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ctrl_netlist.py"
spec = importlib.util.spec_from_file_location("ctrl_netlist", SCRIPT)
ctrl_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_netlist)


def test_every_kit_cell_needs_an_extracted_entry(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\nparasitics = "c"\nschematic = ""\n\n'
                      '[[cell]]\nname = "sky130_fd_sc_hd__buf_2"\nschematic = ""\n')
    kinds = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nokit_1", "sky130_fd_sc_hd__inv_1"]
    assert ctrl_netlist.unextracted(kinds, config) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nokit_1"]


def test_project_configuration_covers_the_controller():
    netlist = SCRIPT.parent.parent / "build" / "ctrl" / "mv_ctrl.spice"
    if not netlist.exists():
        ctrl_netlist.main()
    kinds = [line.split()[-1] for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert kinds and ctrl_netlist.unextracted(kinds) == []
