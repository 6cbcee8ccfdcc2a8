# LEF reader tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import lef  # noqa: E402

GOOD = """VERSION 5.7 ;
MACRO blk
  CLASS BLOCK ;
  SIZE 12.500 BY 4.250 ;
  PIN VDD
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END VDD
  PIN VREF
    PORT
      LAYER Metal3 ;
        RECT 11.000 0.000 12.000 1.000 ;
    END
  END VREF
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 12.500 4.250 ;
  END
END blk
END LIBRARY
"""


def write(tmp_path, text):
    path = tmp_path / "blk.lef"
    path.write_text(text)
    return path


# Read the size and the pins, in the order written
def test_known_macro(tmp_path):
    width, height, pins = lef.read_lef(write(tmp_path, GOOD), "blk")
    assert (width, height) == (12.5, 4.25)
    assert pins == ["VDD", "VREF"]


# A pin with no shape, no obstruction, no size, another cell's name and a garbled file all fail
@pytest.mark.parametrize("text", [
    GOOD.replace("        RECT 11.000 0.000 12.000 1.000 ;\n", ""),
    GOOD.replace("        RECT 0.000 0.000 12.500 4.250 ;\n", ""),
    GOOD.replace("  SIZE 12.500 BY 4.250 ;\n", ""),
    GOOD.replace("SIZE 12.500 BY 4.250", "SIZE 0.000 BY 4.250"),
    GOOD.replace("MACRO blk", "MACRO other").replace("END blk", "END other"),
    "\x00\x01 not a LEF",
])
def test_rejected(tmp_path, text):
    with pytest.raises(lef.Unrunnable):
        lef.read_lef(write(tmp_path, text), "blk")


def test_missing(tmp_path):
    with pytest.raises(lef.Unrunnable):
        lef.read_lef(tmp_path / "none.lef", "blk")
