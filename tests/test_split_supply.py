# ----------------------------------------------------------------------------
# test_split_supply.py: the macro netlist split by block
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import split_supply  # noqa: E402


def test_split_gives_each_block_its_supply(tmp_path):
    source = ROOT / "macro" / "finro_macro.sp"
    text, counts = split_supply.split(source.read_text(), source.parent, tmp_path)
    assert counts == {"array": 16, "wdrv": 16, "wdec": 1, "rdec": 1, "logic": 1}
    assert "Xctrl " in text and " vdd_logic VSS finro_ctrl" in text
    assert re.search(r"^Xcol7 .* vdd_array VSS finro_column$", text, re.M)
    assert not re.search(r"^X.* VDD .*$", text, re.M)
    include = re.search(r"^\.include (\S+)", text, re.M)[1]
    assert (tmp_path / include).resolve() == (ROOT / "cells" / "finro_column.sp").resolve()


def test_split_refuses_unknown_blocks_and_missing_supplies(tmp_path):
    macro = ".subckt finro_macro A VDD VSS\nXctrl A VDD VSS finro_ctrl\n.ends finro_macro\n"
    with pytest.raises(split_supply.SplitError):
        split_supply.split(macro, tmp_path, tmp_path)                       # no array, drivers, decoders
    extra = macro.replace("Xctrl", "Xspare A VDD VSS buf\nXctrl")
    with pytest.raises(split_supply.SplitError):
        split_supply.split(extra, tmp_path, tmp_path)
    with pytest.raises(split_supply.SplitError):
        split_supply.split(macro.replace("A VDD VSS finro_ctrl", "A VSS finro_ctrl"), tmp_path, tmp_path)
    with pytest.raises(split_supply.SplitError):
        split_supply.split(macro.replace(".ends finro_macro\n", ""), tmp_path, tmp_path)
