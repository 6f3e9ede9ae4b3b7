#!/usr/bin/env python3
# writes xschem/latch.sch from the device table below (the path is taken relative to this script)
import os

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("EN", "ipin"), ("CMPA", "ipin"), ("CMPB", "ipin"),
         ("STEERA", "opin"), ("STEERD", "opin"), ("STEERB", "opin"), ("SENSEA", "opin"),
         ("SENSEB", "opin"), ("RESETA", "opin"), ("RESETB", "opin"), ("CHOPA", "opin"),
         ("CHOPAN", "opin"), ("CHOPB", "opin"), ("CHOPBN", "opin"), ("ENB", "opin"),
         ("CLK_OUT", "opin")]


def design(s):
    # groups of (name, kind, drain, gate, source, w, l, comment) or (name, kind, a, b, size, comment)
    return [
        ("enable", [
            ("MENP", "p", "ENB", "EN", "VDD", s["enp"], 0.13, "drives the comparator enables"),
            ("MENN", "n", "ENB", "EN", "VSS", s["enn"], 0.13, "also sinks RESETA at each B trip"),
        ]),
        ("phase latch, P high while bank A charges", [
            ("MPP", "p", "P", "PN", "VDD", s["srpa"], 0.13, "supplies STEERA, so wider than a latch needs"),
            ("MNP", "n", "P", "PN", "VSS", s["srn"], 0.13, "holds P low"),
            ("MPPN", "p", "PN", "P", "VDD", s["srp"], 0.13, "supplies STEERB, as MPP"),
            ("MNPN", "n", "PN", "P", "VSS", s["srn"], 0.13, "holds PN low"),
            ("MTRIPA", "n", "P", "CMPA", "VSS", s["tripa"], 0.13, "2.5 times MPP, wins on a 1 ns input edge"),
            ("MTRIPB", "n", "PN", "CMPB", "VSS", s["trip"], 0.13, "as MTRIPA"),
            ("MHOLD", "n", "PN", "ENB", "VSS", s["hold"], 0.13, "parks the latch in phase A while disabled"),
        ]),
        ("dead time and split", [
            ("RDEAD", "rppd", "PN", "DELAY", s["rdead"], "about 30 kohm, with CDEAD about 1 ns of dead time"),
            ("CDEAD", "cmim", "DELAY", "VSS", s["cdead"], "about 20 fF"),
            ("MD1P", "p", "DELAY1", "DELAY", "VDD", s["d1p"], 0.13, "small, light on the RC node"),
            ("MD1N", "n", "DELAY1", "DELAY", "VSS", s["d1n"], 0.13, "small"),
            ("MD2P", "p", "SPLIT", "DELAY1", "VDD", s["d2p"], 0.13, "second gain stage, sharp edge on SPLIT"),
            ("MD2N", "n", "SPLIT", "DELAY1", "VSS", s["d2n"], 0.13, "half the pmos"),
            ("MEP", "p", "E", "SPLIT", "VDD", s["ep"], 0.13, "E inverts SPLIT in the delay of the EB pass gate"),
            ("MEN", "n", "E", "SPLIT", "VSS", s["en"], 0.13, "idem"),
            ("MEBN", "n", "EB", "EN", "SPLIT", s["ebn"], 0.13, "EB passes SPLIT, so E and EB cross together"),
            ("MEBP", "p", "EB", "ENB", "SPLIT", s["ebp"], 0.13, "wider for the rising edge at ss and 1.08 V"),
            ("MEBOFF", "p", "EB", "EN", "VDD", 0.3, 0.13, "holds EB high while disabled"),
        ]),
        ("sense switches", [
            ("MSAP", "p", "SENSEA", "EB", "VDD", s["sap"], 0.13, "widths set for equal delay into 5 fF"),
            ("MSAN", "n", "SENSEA", "EB", "VSS", s["san"], 0.13, "with every edge of the group"),
            ("MSBP", "p", "SENSEB", "E", "VDD", s["sbp"], 0.13, "idem"),
            ("MSBN", "n", "SENSEB", "E", "VSS", s["sbn"], 0.13, "idem"),
        ]),
        ("steering switches", [
            ("MTAP", "p", "STEERA", "EB", "P", s["tap"], 0.13, "source on P, wide for the drop on MPP"),
            ("MTAN", "n", "STEERA", "EB", "VSS", s["tan"], 0.13, "holds STEERA low from the change-over on"),
            ("MTAO", "n", "STEERA", "PN", "VSS", 0.3, 0.13, "holds STEERA low while P is low"),
            ("MTBP", "p", "STEERB", "E", "PN", s["tbp"], 0.13, "source on PN, widest for the drop on MPPN"),
            ("MTBN", "n", "STEERB", "E", "VSS", s["tbn"], 0.13, "as MTAN"),
            ("MTBO", "n", "STEERB", "P", "VSS", 0.3, 0.13, "holds STEERB low while P is high"),
            ("MTDAN", "n", "STEERD", "P", "EB", s["tg1"], 0.13, "STEERD follows EB while P is high"),
            ("MTDAP", "p", "STEERD", "PN", "EB", s["tg1p"], 0.13, "widths set with the sense switches"),
            ("MTDBN", "n", "STEERD", "PN", "E", s["tg2"], 0.13, "and E while P is low"),
            ("MTDBP", "p", "STEERD", "P", "E", s["tg2p"], 0.13, "idem"),
        ]),
        ("plate resets", [
            ("MRA", "n", "RESETA", "P", "ENB", s["rtn"], 0.13, "releases plate A at the B trip; passes ENB high while disabled"),
            ("RLATEA", "rhigh", "EB", "RESETA", s["rlate"], "about 270 kohm, with the load a reset delay of a few ns"),
            ("MRB", "n", "RESETB", "PN", "VSS", s["rtn"], 0.13, "releases plate B at the A trip"),
            ("RLATEB", "rhigh", "E", "RESETB", s["rlate"], "as RLATEA"),
        ]),
        ("chopping clock, master open while P is high", [
            ("MCAP", "p", "CHOPA", "CHOPAN", "VDD", s["chp"], s["chpl"], "weak, the write stacks override it"),
            ("MCAN", "n", "CHOPA", "CHOPAN", "VSS", s["chn"], 0.13, "minimum"),
            ("MCANP", "p", "CHOPAN", "CHOPA", "VDD", s["chp"], s["chpl"], "as MCAP"),
            ("MCANN", "n", "CHOPAN", "CHOPA", "VSS", s["chn"], 0.13, "minimum"),
            ("MCKA", "n", "CLKA", "P", "VSS", s["chck"], 0.13, "shared by both write stacks"),
            ("MWA", "n", "CHOPA", "CHOPB", "CLKA", s["chw"], 0.13, "CHOPA takes the inverse of CHOPB"),
            ("MWAN", "n", "CHOPAN", "CHOPBN", "CLKA", s["chw"], 0.13, "idem"),
        ]),
        ("chopping clock, slave open while P is low", [
            ("MCBP", "p", "CHOPB", "CHOPBN", "VDD", s["chp"], s["chpl"], "as MCAP"),
            ("MCBN", "n", "CHOPB", "CHOPBN", "VSS", s["chn"], 0.13, "minimum"),
            ("MCBNP", "p", "CHOPBN", "CHOPB", "VDD", s["chp"], s["chpl"], "as MCAP"),
            ("MCBNN", "n", "CHOPBN", "CHOPB", "VSS", s["chn"], 0.13, "minimum"),
            ("MCKB", "n", "CLKB", "PN", "VSS", s["chck"], 0.13, "as MCKA"),
            ("MWB", "n", "CHOPB", "CHOPAN", "CLKB", s["chw"], 0.13, "CHOPB takes CHOPA"),
            ("MWBN", "n", "CHOPBN", "CHOPA", "CLKB", s["chw"], 0.13, "idem"),
        ]),
        ("clock output, high while bank B charges", [
            ("MCLKP", "p", "CLK_OUT", "P", "VDD", s["clkp"], 0.13, "50 fF pin load"),
            ("MCLKN", "n", "CLK_OUT", "P", "VSS", s["clkn"], 0.13, "half the pmos"),
        ]),
    ]


SIZES = dict(enp=1.0, enn=1.0, srpa=1.2, srp=1.2, srn=0.5, tripa=3.0, trip=3.0, hold=2.5,
             rdead=60.0, cdead=3.7, d1p=0.8, d1n=0.4, d2p=1.5, d2n=0.75, ep=2.0, en=1.2,
             ebp=2.0, ebn=1.0, sap=1.0, san=0.4, sbp=1.25, sbn=0.95,
             tap=2.5, tan=0.6, tbp=4.0, tbn=0.6, tg1=0.55, tg1p=0.55, tg2=0.7, tg2p=0.7,
             rtn=0.5, rlate=100.0, chp=0.3, chpl=0.13, chn=0.5, chck=0.8, chw=0.5, clkp=2.0, clkn=1.0)


def um(value):
    return f"{value:g}u"


def write_sch(groups, path):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {generated by xschem/latch_gen.py, edit the script and rerun it} -400 -200 0 0 0.3 0.3 {}"]
    for index, (port, kind) in enumerate(PORTS):
        out.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0

    def lab(x, y, net, right):
        nonlocal label
        label += 1
        flip = 1 if right else 0
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}")

    for column, (title, devices) in enumerate(groups):
        x0 = column * 600
        out.append(f"T {{{title}}} {x0 - 40} -120 0 0 0.3 0.3 {{}}")
        for row, device in enumerate(devices):
            y = row * 140
            name, kind = device[0], device[1]
            if kind in ("n", "p"):
                _, _, d, g, s, w, l, note = device
                model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
                body = "VSS" if kind == "n" else "VDD"
                out.append(f"C {{sg13g2_pr/{model}.sym}} {x0} {y} 0 0 "
                           f"{{name={name} l={um(l)} w={um(w)} ng=1 m=1 model={model} spiceprefix=X}}")
                top, bottom = (d, s) if kind == "n" else (s, d)
                lab(x0 + 20, y - 30, top, True)
                lab(x0 - 20, y, g, False)
                lab(x0 + 20, y + 30, bottom, True)
                lab(x0 + 20, y, body, True)
            else:
                _, _, a, b, value, note = device
                if kind == "cmim":
                    out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x0} {y} 0 0 "
                               f"{{name={name} model=cap_cmim w={value:g}e-6 l={value:g}e-6 m=1 spiceprefix=X}}")
                else:
                    out.append(f"C {{sg13g2_pr/{kind}.sym}} {x0} {y} 0 0 "
                               f"{{name={name} w=0.5e-6 l={value:g}e-6 model={kind} body=VSS spiceprefix=X b=0 m=1}}")
                lab(x0, y - 30, a, True)
                lab(x0, y + 30, b, True)
            if note:
                out.append(f"T {{{note}}} {x0 + 120} {y - 20} 0 0 0.2 0.2 {{}}")
    open(path, "w").write("\n".join(out) + "\n")


if __name__ == "__main__":
    write_sch(design(SIZES), os.path.join(os.path.dirname(os.path.abspath(__file__)), "latch.sch"))
