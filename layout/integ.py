# integ drawn alone, for the servo bench's second integrator: the core's integ row, unchanged
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402
import rows  # noqa: E402

ROWS = ["integ"]
PORTS = "VDD VSS VC VM ICP ICN SEN PB NB".split()
MOS = [device for device in core.MOS if device[6] == "integ"]
RESISTORS = [resistor for resistor in core.RESISTORS if resistor[4] == "integ"]
WELLS = [well for well in core.WELLS if all(member in {device[0] for device in MOS} for member in well[2])]


def draw(layout):
    block = rows.Block(layout, "integ", ROWS, {"integ": core.ROW_HEIGHT["integ"]}, PORTS)
    block.draw(MOS, RESISTORS, [core.CAP], (), WELLS)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()
