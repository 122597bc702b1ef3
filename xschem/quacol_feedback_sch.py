#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# quacol_feedback_sch.py   Types out the feedback network schematic
# ---------------------------------------------------------------------------
# Run from anywhere: python3 xschem/quacol_feedback_sch.py.

from pathlib import Path

from sheet import Sheet

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).name

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "BLP"), ("iopin", "BLN"),
         ("iopin", "OUTP"), ("iopin", "OUTN"), ("ipin", "RST")]
UNITS = 17
SIDES = (("P", "BLP", "OUTN"), ("N", "BLN", "OUTP"))


# ---------------------------------------------------------------------------
# Feedback network
# ---------------------------------------------------------------------------

def feedback():
    sheet = Sheet(SCRIPT, "quacol_feedback  Feedback capacitors and reset switches")
    sheet.text("Cf is 17 units of Cu (cap_mim_m3_1 3 x 3 um) from each input to the opposite "
               "output, 94.1 mV a step of k. Every transistor is one finger, as drawn.",
               0, -80, 0.2)
    sheet.ports(PORTS, -400, 0, 40)

    # Cf of each side
    for row, (side, top, bottom) in enumerate(SIDES):
        y = 100 + 300 * row
        sheet.text(f"Cf of the {top} side, {UNITS} units from {top} to {bottom}", 0, y - 60, 0.25)
        for unit in range(UNITS):
            note = "same unit as the cells' Cu" if unit == 0 else ""
            sheet.mim(f"CF{side}{unit}", top, bottom, 60 * (unit % 9), y + 100 * (unit // 9),
                      note)

    # Reset switches, drain on the input
    for column, (side, top, bottom) in enumerate(SIDES):
        x = 800 + 400 * column
        sheet.mos((f"MR{side}N", "nfet_01v8_lvt", 8, 0.15, 1, top, "RST", bottom, "VSS",
                   "reset TG, lvt for 0.8 V, 2.8 kohm at ss, 1.62 V"), x, 100)
        sheet.mos((f"MR{side}P", "pfet_01v8_lvt", 8, 0.35, 1, top, "RSTB", bottom, "VDD",
                   "conducts up to 1.2 V, cancels the nfet's charge"), x + 200, 100)

    # RSTB for the pfets
    sheet.mos(("MRIP", "pfet_01v8", 1.68, 0.15, 1, "RSTB", "RST", "VDD", "VDD",
               "RSTB inverter, drives both pfet gates"), 800, 400)
    sheet.mos(("MRIN", "nfet_01v8", 0.84, 0.15, 1, "RSTB", "RST", "VSS", "VSS", ""), 800, 520)
    return sheet


def write_all(folder=HERE):
    feedback().write(Path(folder) / "quacol_feedback.sch")


if __name__ == "__main__":
    write_all()
