#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# quacol_cdac_sch.py   Types out the CDAC schematic from its unit slices
# ---------------------------------------------------------------------------
# Run from anywhere: python3 xschem/quacol_cdac_sch.py.

from pathlib import Path

from sheet import Sheet, pair

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).name


def inverter(sheet, name, x, y, data_in, data_out, wp, wn, note):
    sheet.mos((f"MP{name}", "pfet_01v8", wp, 0.15, 1, data_out, data_in, "VDD", "VDD", note), x, y)
    sheet.mos((f"MN{name}", "nfet_01v8", wn, 0.15, 1, data_out, data_in, "VSS", "VSS", ""),
              x, y + 120)


def nor2(sheet, name, x, y, a, b, out, note):
    middle = f"{name}_S"
    sheet.mos((f"MP{name}A", "pfet_01v8", 1, 0.15, 1, middle, a, "VDD", "VDD", note), x, y)
    sheet.mos((f"MP{name}B", "pfet_01v8", 1, 0.15, 1, out, b, middle, "VDD", ""), x, y + 100)
    sheet.row(pair((f"MN{name}A", f"MN{name}B"), "nfet_01v8", 0.42, 0.15, 1,
                   out, (a, b), "VSS", "VSS", ""), x, y + 220, pitch=160)


# ---------------------------------------------------------------------------
# CDAC
# ---------------------------------------------------------------------------

UNIT_W   = 2.05
UNIT_L   = 2.05
GROUPS   = [("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1), ("F", 1)]
TG_N_W   = 0.42
TG_P_W   = 0.84


def transmission_gate(name, a, b, on, off, wn, wp, fingers, n_note, p_note):
    return [(f"{name}N", "nfet_01v8_lvt", wn, 0.15, fingers, a, on, b, "VSS", n_note),
            (f"{name}P", "pfet_01v8_lvt", wp, 0.35, fingers, b, off, a, "VDD", p_note)]


def cdac_half(sheet, side, origin):
    source = "INP" if side == "P" else "INN"
    top = f"TOP{side}"
    control = f"D{side}"
    fixed_level = "VREFN" if side == "P" else "VREF"
    x0, y0 = origin

    for column, (group, units) in enumerate(GROUPS):
        x = x0 + 900 * column
        bottom = f"B{side}{group}"
        sheet.text(f"{side} half, {'fixed unit' if group == 'F' else 'bit ' + group}, "
                   f"{units} units", x, y0 - 60, 0.25)

        # unit capacitors
        for unit in range(units):
            sheet.mim(f"C{side}{group}_{unit}", top, bottom, x + 60 * (unit % 8),
                      y0 + 100 * (unit // 8), W=UNIT_W, L=UNIT_L)

        # input switch
        y = y0 + 400
        fingers = units
        wn, wp = round(TG_N_W * units, 2), round(TG_P_W * units, 2)
        sheet.row(transmission_gate(f"MS{side}{group}", source, bottom, "SMP", "SMPB", wn, wp,
                                    fingers, "IF 8 at 0.4 V, input TG, 0.9 kohm a half at ss",
                                    "IF 5 at 1.2 V, input TG, width per unit"), x, y)

        # reference switches
        y = y0 + 600
        if group == "F":
            if fixed_level == "VREFN":
                sheet.mos((f"MF{side}", "nfet_01v8", TG_N_W, 0.15, 1, bottom, "SMPB", "VREFN",
                           "VSS", "fixed unit to VREFN during conversion"), x, y)
            else:
                sheet.row(transmission_gate(f"MF{side}", "VREF", bottom, "SMPB", "SMP",
                                            TG_N_W, TG_P_W, 1,
                                            "fixed unit to VREF during conversion",
                                            "fixed unit to VREF, PMOS half"), x, y)
            continue

        bit = f"{control}{group}"
        refer, refer_b, refer_low = f"R{side}{group}", f"RB{side}{group}", f"L{side}{group}"
        sheet.row(transmission_gate(f"MR{side}{group}", "VREF", bottom, refer, refer_b, wn, wp,
                                    fingers, "VREF TG, 0.6 kohm a half at ss, settles in 0.3 ns",
                                    "VREF TG, width per unit")
                  + [(f"ML{side}{group}", "nfet_01v8", wn, 0.15, fingers, bottom, refer_low,
                      "VREFN", "VSS", "IF 13, VREFN switch, 0.1 kohm a half")], x, y)

        # controls: VREF when the bit is 1, VREFN when 0, neither while sampling
        y = y0 + 800
        inverter(sheet, f"{side}{group}I", x, y, bit, f"{bit}B", 0.84, 0.42, "bit complement")
        nor2(sheet, f"{side}{group}R", x + 200, y, "SMP", f"{bit}B", refer, "VREF enable")
        nor2(sheet, f"{side}{group}L", x + 500, y, "SMP", bit, refer_low, "VREFN enable")
        inverter(sheet, f"{side}{group}J", x + 800, y, refer, refer_b, 0.84, 0.42,
                 "VREF enable for the PMOS")


def cdac():
    sheet = Sheet(SCRIPT, "quacol_cdac  5-bit differential binary CDAC with bottom-plate sampling")
    sheet.text("Units of about 10 fF each, switch widths in proportion to the units they serve.",
               0, -80, 0.2)
    ports = ["VDD", "VSS", "VREF", "VREFN", "INP", "INN", "SMPT", "SMP",
             "DP4", "DP3", "DP2", "DP1", "DP0", "DN4", "DN3", "DN2", "DN1", "DN0",
             "TOPP", "TOPN"]
    kinds = ["opin" if net.startswith("TOP") else ("iopin" if net.startswith("V") else "ipin")
             for net in ports]
    sheet.ports(list(zip(kinds, ports)), -400, 0, 40)

    # shared phase inverters
    inverter(sheet, "SMP", -200, 900, "SMP", "SMPB", 4, 2, "drives 64 input TG PMOS gates")
    inverter(sheet, "SMPT", -200, 1200, "SMPT", "SMPTB", 1, 0.5, "drives top switch PMOS")

    # top-plate switches to VREF
    for index, side in enumerate("PN"):
        x = -200 + 400 * index
        sheet.row(transmission_gate(f"MT{side}", "VREF", f"TOP{side}", "SMPT", "SMPTB", 2, 4, 1,
                                    "IF 0.3, top switch, lvt for 0.8 V, 2.4 kohm at ss",
                                    "top switch PMOS, cancels injection"), x, 1500)

    cdac_half(sheet, "P", (400, 0))
    cdac_half(sheet, "N", (400, 1400))
    return sheet


def write_all(folder=HERE):
    cdac().write(Path(folder) / "quacol_cdac.sch")


if __name__ == "__main__":
    write_all()
