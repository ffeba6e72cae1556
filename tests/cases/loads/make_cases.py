# ----------------------------------------------------------------------------
# make_cases.py: SPEF variants for the load generator's tests
# ----------------------------------------------------------------------------
from pathlib import Path

HERE = Path(__file__).parent
KNOWN = (HERE / "known.spef").read_text()

VARIANTS = {
    "known_ff.spef": KNOWN.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"),
    "garbled_total.spef": KNOWN.replace("*D_NET *2 0.00075", "*D_NET *2 0.0x75"),
    "garbled_no_unit.spef": KNOWN.replace("*C_UNIT 1 PF\n", ""),
    "garbled_unknown_index.spef": KNOWN.replace("*D_NET *4 0.0100", "*D_NET *9 0.0100"),
    "garbled_twice.spef": KNOWN.replace("*4 lg_n", "*4 CLK"),
    "garbled_cut.spef": KNOWN[:KNOWN.index("*D_NET *4")] + "*D_NET *4 0.0100\n*CONN\n",
    "garbled_negative.spef": KNOWN.replace("*D_NET *3 0.0004", "*D_NET *3 -0.0004"),
}

if __name__ == "__main__":
    for name, text in VARIANTS.items():
        assert text != KNOWN, name
        (HERE / name).write_text(text)
