# ============================================================================
# test_split.py       Split-supply copy of the top level
# ============================================================================
from pathlib import Path

from todiv.netlist import subcircuit

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = {"vddbias", "vddin", "vddcore", "vddouti", "vddoutq", "vdddual"}


def test_split_copy_matches_the_top_level_but_for_supplies():
    top = subcircuit((ROOT / "spice" / "todiv.spice").read_text(), "todiv", "top")
    split = subcircuit((ROOT / "benches" / "todiv_split.spice").read_text(), "todiv_split", "split")
    assert len(split) == len(top)

    # header: the single vdd pin becomes the six block supplies
    ports = top[0].split()[2:]
    where = ports.index("vdd")
    assert split[0].split()[2:] == ports[:where] + sorted(SUPPLIES, key=split[0].split().index) + ports[where + 1:]

    supplies = set()
    for line, copy in zip(top[1:-1], split[1:-1]):
        fields = copy.split()
        supplies.update(field for field in fields if field in SUPPLIES)
        assert ["vdd" if field in SUPPLIES else field for field in fields] == line.split()
    assert supplies == SUPPLIES
