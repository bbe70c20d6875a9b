# KOBOLD-TANK block table

from draw_schematics import Block, Device

# Top blocks for netlist.sh
TOP_BLOCKS = ["kt_core", "kt_buffer"]


def nfet(name, drain, gate, source, body, width, length, fingers, reason):
    return Device(name, "nfet_01v8", {"D": drain, "G": gate, "S": source, "B": body},
                  {"W": width, "L": length, "nf": fingers}, reason)


def pfet(name, drain, gate, source, body, width, length, fingers, reason):
    return Device(name, "pfet_01v8", {"D": drain, "G": gate, "S": source, "B": body},
                  {"W": width, "L": length, "nf": fingers}, reason)


def mim(name, top, bottom, side, reason):
    return Device(name, "cap_mim_m3_1", {"c0": top, "c1": bottom},
                  {"W": side, "L": side, "MF": 1}, reason)


def poly(name, plus, minus, width, length, reason):
    return Device(name, "res_high_po", {"P": plus, "M": minus, "B": "VSS"},
                  {"W": width, "L": length}, reason)


def estimate(name, node, value, reason):
    return Device(name, "capa", {"p": node, "m": "VSS"}, {"value": value}, "estimate: " + reason)


# Blocks, each with its ports in netlist order
BLOCKS = [
    Block(name="kt_pair", title="Cross-coupled pair with capacitive divider",
          ports=[("TP", "inout"), ("TN", "inout"), ("CT", "inout"), ("CS", "inout"),
                 ("VG", "in"), ("ENB", "in"), ("VSS", "inout")],
          devices=[
              nfet("M1", "TP", "G1", "CS", "VSS", 300, 0.15, 60,
                   "gm 37 mS at 2.0 mA at ss -40 C, from the gm/ID sweep"),
              nfet("M2", "TN", "G2", "CS", "VSS", 300, 0.15, 60, "matches M1"),
              mim("C1A", "TN", "G1", 27, "1.46 pF, bottom plate on the gate side"),
              mim("C1B", "TP", "G2", 27, "matches C1A"),
              mim("C2A", "G1", "VSS", 10.2, "0.21 pF, with 0.52 pF of gate sets n to 1.5 from the noise sweep"),
              mim("C2B", "G2", "VSS", 10.2, "matches C2A"),
              poly("RGA", "VG", "G1", 0.35, 4.4, "5 kohm, gates follow VG within 12 ns of EN"),
              poly("RGB", "VG", "G2", 0.35, 4.4, "matches RGA"),
              nfet("MK", "CT", "ENB", "CS", "VSS", 20, 0.15, 4,
                   "carries the tail while EN is low, so CT holds"),
              estimate("CP1A", "G1", "58f", "bottom plate of C1A, 4 % of 1.46 pF"),
              estimate("CP1B", "G2", "58f", "bottom plate of C1B"),
          ]),

    Block(name="kt_varactor", title="Varactor branch",
          ports=[("TP", "inout"), ("TN", "inout"), ("VTUNE", "in"), ("VREF", "in"),
                 ("VSS", "inout")],
          devices=[
              mim("CCA", "TP", "GA", 59, "6.96 pF, three times the largest varactor C"),
              mim("CCB", "TN", "GB", 59, "matches CCA"),
              pfet("MVA1", "VTUNE", "GA", "VTUNE", "VTUNE", 820, 0.15, 164,
                   "minimum L keeps the knee at 0.2 to 0.5 V over corners"),
              pfet("MVA2", "VTUNE", "GA", "VTUNE", "VTUNE", 820, 0.15, 164,
                   "second half; the model has no bin past 1000 um"),
              pfet("MVB1", "VTUNE", "GB", "VTUNE", "VTUNE", 820, 0.15, 164, "matches MVA1"),
              pfet("MVB2", "VTUNE", "GB", "VTUNE", "VTUNE", 820, 0.15, 164, "matches MVA2"),
              poly("RBA", "VREF", "GA", 0.69, 1.0,
                   "1 kohm puts the gate pole near 10 MHz, above the 1 MHz offset"),
              poly("RBB", "VREF", "GB", 0.69, 1.0, "matches RBA"),
              mim("CR", "VREF", "VSS", 100, "20 pF, holds VREF against the gates' current"),
              estimate("CPA", "GA", "280f", "bottom plate of CCA, 4 % of 6.96 pF"),
              estimate("CPB", "GB", "280f", "bottom plate of CCB"),
          ]),

    Block(name="kt_band", title="Band capacitor bank",
          ports=[("TP", "inout"), ("TN", "inout"), ("BAND", "in"), ("CT", "inout"),
                 ("VSS", "inout")],
          devices=[
              mim("CBA", "TP", "SA", 15.6, "0.50 pF, sets the band step"),
              mim("CBB", "TN", "SB", 15.6, "matches CBA"),
              nfet("MS", "SA", "BG", "SB", "VSS", 60, 0.15, 12,
                   "under 10 ohm on, keeps the switched branch's Q near 20"),
              nfet("MPA", "SA", "BG", "VSS", "VSS", 2, 0.15, 1, "holds SA at VSS when on"),
              nfet("MPB", "SB", "BG", "VSS", "VSS", 2, 0.15, 1, "holds SB at VSS when on"),
              poly("ROA", "CT", "SA", 0.35, 200, "190 kohm, reverse-biases the off switch from CT"),
              poly("ROB", "CT", "SB", 0.35, 200, "matches ROA"),
              poly("RD1", "BAND", "BG", 0.35, 20, "gate divider, 60 mV below the pin"),
              poly("RD2", "BG", "VSS", 0.35, 700, "lower leg of the gate divider"),
              mim("CG", "BG", "VSS", 20, "0.8 pF holds the switch gate against the tank's coupling"),
              estimate("CPA", "SA", "20f", "bottom plate of CBA"),
              estimate("CPB", "SB", "20f", "bottom plate of CBB"),
          ]),

    Block(name="kt_tail", title="Tail mirror, filter and bias",
          ports=[("VDD", "inout"), ("VSS", "inout"), ("IREF", "in"), ("EN", "in"),
                 ("BAND", "in"), ("CS", "inout"), ("VG", "out"), ("NBIAS", "out"),
                 ("ENB", "out")],
          devices=[
              poly("RE1", "EN", "ENG", 0.35, 20, "21 kohm, with CE slows the EN edge so ENB cannot kick above VDD"),
              poly("RE2", "ENG", "VSS", 0.35, 700, "keeps the inverter gate 60 mV below the pin"),
              mim("CE", "ENG", "VSS", 16, "0.5 pF, 10 ns edge at ENG, so ENB does not dip below VSS"),
              pfet("MIP", "ENB", "ENG", "VDD", "VDD", 2, 0.15, 1, "enable inverter"),
              nfet("MIN", "ENB", "ENG", "VSS", "VSS", 4, 0.15, 1, "enable inverter, holds ENB firmly at VSS"),
              nfet("MR", "IREF", "IREF", "VSS", "VSS", 10, 0.5, 2, "reference, 100 uA"),
              poly("RF", "IREF", "NB", 0.35, 6, "6.9 kohm with its heads, corner above 300 kHz at ss -40 C"),
              mim("CF", "NB", "VSS", 158, "50 pF, corner 334 kHz at ss -40 C"),
              pfet("MP4", "VC", "PD", "VDD", "VDD", 10, 0.5, 2, "100 uA into the cascode bias"),
              nfet("MCB", "VC", "VC", "SCB", "VSS", 20, 0.15, 4,
                   "the cascode's current density, so VC tracks its VGS"),
              poly("RCB", "SCB", "VSS", 1.41, 10.5, "2.7 kohm, leaves about 0.27 V for MT's drain"),
              nfet("MT", "X", "NB", "VSS", "VSS", 360, 0.5, 72, "tail, 36 times the reference"),
              nfet("MC", "CS", "VC", "X", "VSS", 720, 0.15, 144, "cascode of MT, wide for a small V_DSsat"),
              nfet("MTS", "XS", "NB", "VSS", "VSS", 90, 0.5, 18, "band slice, 9 times the reference"),
              nfet("MCS", "YS", "VC", "XS", "VSS", 180, 0.15, 36, "cascode of MTS"),
              nfet("MSW", "CS", "BGT", "YS", "VSS", 40, 0.15, 8, "slice switch, on in the low band"),
              poly("RT1", "BAND", "BGT", 0.35, 20, "gate divider, 60 mV below the pin"),
              poly("RT2", "BGT", "VSS", 0.35, 700, "lower leg of the gate divider"),
              mim("CT1", "BGT", "VSS", 20, "0.8 pF holds the switch gate when CS steps"),
              nfet("MN2", "PD", "NB", "VSS", "VSS", 20, 0.5, 4, "200 uA into the pfet mirror"),
              pfet("MP1", "PD", "PD", "VDD", "VDD", 20, 0.5, 4, "pfet mirror input"),
              pfet("MP2", "VG", "PD", "VDD", "VDD", 40, 0.5, 8,
                   "400 uA, charges the pair's gates within 50 ns of EN"),
              nfet("MREP", "VG", "VG", "SREP", "VSS", 53.2, 0.15, 12,
                   "the pair's current density, so VG tracks its VGS"),
              poly("RREP", "SREP", "VSS", 1.41, 3.13, "1.0 kohm, puts CS near 0.4 V"),
              nfet("MPD", "VG", "ENB", "VSS", "VSS", 4, 0.15, 1, "turns the pair off while EN is low"),
              pfet("MP3", "NBIAS", "PD", "VDD", "VDD", 10, 0.5, 2, "100 uA into the buffer bias"),
              nfet("MBB", "NBIAS", "NBIAS", "VSS", "VSS", 2.5, 0.15, 1,
                   "one eighth of a buffer device"),
          ]),

    Block(name="kt_core", title="VCO core",
          ports=[("VDD", "inout"), ("VSS", "inout"), ("EN", "in"), ("BAND", "in"),
                 ("VTUNE", "in"), ("VREF", "in"), ("IREF", "in"), ("TP", "inout"),
                 ("TN", "inout"), ("CT", "inout"), ("NBIAS", "out")],
          devices=[
              poly("RCM", "VDD", "CT", 5.73, 1.42,
                   "153 ohm, drain peak 1.95 V at res low, 85 C, high band"),
              Device("XPAIR", "kt_pair", {"TP": "TP", "TN": "TN", "CT": "CT", "CS": "CS",
                                          "VG": "VG", "ENB": "ENB", "VSS": "VSS"}, {}, "pair"),
              Device("XVAR", "kt_varactor", {"TP": "TP", "TN": "TN", "VTUNE": "VTUNE",
                                             "VREF": "VREF", "VSS": "VSS"}, {}, "varactors"),
              Device("XBAND", "kt_band", {"TP": "TP", "TN": "TN", "BAND": "BAND", "CT": "CT",
                                          "VSS": "VSS"}, {}, "band bank"),
              Device("XTAIL", "kt_tail", {"VDD": "VDD", "VSS": "VSS", "IREF": "IREF", "EN": "EN",
                                          "BAND": "BAND", "CS": "CS", "VG": "VG",
                                          "NBIAS": "NBIAS", "ENB": "ENB"}, {}, "tail and bias"),
              mim("CFA", "TP", "VSS", 28.4, "1.63 pF fixed, centres the bands"),
              mim("CFB", "TN", "VSS", 28.4, "matches CFA"),
              estimate("CWP", "TP", "50f", "core wiring of TP"),
              estimate("CWN", "TN", "50f", "core wiring of TN"),
          ]),

    Block(name="kt_buffer", title="Output buffer",
          ports=[("TP", "in"), ("TN", "in"), ("OUTP", "out"), ("OUTN", "out"),
                 ("NBIAS", "in"), ("VDD", "inout"), ("VSS", "inout")],
          devices=[
              mim("CIA", "TN", "GA", 10, "0.2 pF input divider, halves the tank swing"),
              mim("CIB", "TP", "GB", 10, "matches CIA"),
              mim("CDA", "GA", "VSS", 10, "lower leg of the input divider"),
              mim("CDB", "GB", "VSS", 10, "matches CDA"),
              poly("RBA", "NBIAS", "GA", 0.35, 20, "19 kohm gate bias"),
              poly("RBB", "NBIAS", "GB", 0.35, 20, "matches RBA"),
              nfet("MA", "OUTP", "GA", "VSS", "VSS", 20, 0.15, 4, "0.8 mA, eight times MBB"),
              nfet("MB", "OUTN", "GB", "VSS", "VSS", 20, 0.15, 4, "matches MA"),
              poly("RLA", "VDD", "OUTP", 1.41, 2.5, "820 ohm load"),
              poly("RLB", "VDD", "OUTN", 1.41, 2.5, "matches RLA"),
          ]),
]
