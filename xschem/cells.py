#!/usr/bin/env python3
"""Types out the converter's leaf schematics and symbols (xschem/*.sch, *.sym) from the tables below."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = "sky130_fd_pr/"

# Ports: (name, direction); devices: (name, model, pins, sizes, reason)
# MOS pins D G S B; res_high_po P M B; cap_mim_m3_1 c0 c1

CELLS = {}

# BIAS
CELLS["vfc_bias"] = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("IREF", "in"),
              ("VBN", "out"), ("VBNC", "out"), ("VBP", "out"), ("VBPC", "out")],
    "groups": [
        ("REFERENCE DIODE", [
            ("MNR", "nfet_01v8", "IREF IREF VSS VSS", "W=4 L=2 nf=1", "unit NMOS of every mirror, 10 uA"),
            ("RF", "res_high_po_0p35", "IREF VBN VSS", "L=3.5", "parts the pin from VBN, no DC current"),
        ]),
        ("VBP BRANCH", [
            ("MN1", "nfet_01v8", "VBP VBN VSS VSS", "W=4 L=2 nf=1", "copy of the unit, no cascode so VBP starts alone"),
            ("MPR", "pfet_01v8_lvt", "VBP VBP VDD VDD", "W=80 L=6 nf=4", "equal to one 2Is source, 10 uA"),
        ]),
        ("VBPC BRANCH", [
            ("MN2", "nfet_01v8", "n2 VBN VSS VSS", "W=4 L=2 nf=1", "copy of the unit, 10 uA"),
            ("MN2C", "nfet_01v8", "VBPC VBNC n2 VSS", "W=4 L=1 nf=1", "cascode, as MN1C"),
            ("MPC", "pfet_01v8_lvt", "VBPC VBPC VDD VDD", "W=20 L=6 nf=1", "4x density, Vsg one Vdsat above VBP"),
        ]),
        ("VBNC BRANCH", [
            ("MP3", "pfet_01v8_lvt", "VBNC VBP VDD VDD", "W=20 L=6 nf=1", "quarter of MPR, 2.5 uA"),
            ("MNC", "nfet_01v8", "VBNC VBNC VSS VSS", "W=0.5 L=4 nf=1", "weak diode, VBNC one Vdsat above VBN"),
        ]),
    ],
}

# TRANSCONDUCTOR
CELLS["vfc_gm"] = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("VINP", "in"), ("VINN", "in"),
              ("IOUTP", "out"), ("IOUTN", "out"), ("VCM", "in"),
              ("VBN", "in"), ("VBNC", "in"), ("VBP", "in"), ("VBPC", "in")],
    "groups": [
        ("TRIODE INPUT", [
            ("M1A", "nfet_01v8_lvt", "DA VINP S S", "W=@W1 L=@L1 nf=1", "triode, 25 um2 for offset, body at S in deep n-well"),
            ("M1B", "nfet_01v8_lvt", "DB VINN S S", "W=@W1 L=@L1 nf=1", "matched to M1A"),
            ("M1C", "nfet_01v8_lvt", "DC GC S S", "W=@W1 L=@L1 nf=1", "sets Vds1 from 2Is at Vovb"),
        ]),
        ("VB DIODE", [
            ("M5", "nfet_01v8", "GC GC S VSS", "W=@W5 L=@L5 nf=1", "standard Vt against lvt M1C, Vovb tempco"),
            ("MPB", "pfet_01v8_lvt", "pb VBP VDD VDD", "W=@WB L=6 nf=1", "Ib"),
            ("MPBC", "pfet_01v8_lvt", "GC VBPC pb VDD", "W=@WB L=1 nf=1", "cascode of Ib"),
        ]),
        ("CASCODES AND SPLITTERS", [
            ("M2A", "nfet_01v8", "IOUTP GA DA VSS", "W=30 L=4 nf=2", "110 um2 class, offset budget"),
            ("M3A", "nfet_01v8", "GB GA DA VSS", "W=30 L=4 nf=2", "equal to M2A, takes half of M1A"),
            ("M2B", "nfet_01v8", "IOUTN GB DB VSS", "W=30 L=4 nf=2", "matched to M2A"),
            ("M3B", "nfet_01v8", "GA GB DB VSS", "W=30 L=4 nf=2", "matched to M3A"),
        ]),
        ("VGS COPY DIODES", [
            ("M4A", "nfet_01v8", "GA GA DC VSS", "W=30 L=4 nf=2", "equal to M2A so Vgs4 copies Vgs2"),
            ("M4B", "nfet_01v8", "GB GB DC VSS", "W=30 L=4 nf=2", "matched to M4A"),
        ]),
        ("2IS SOURCES", [
            ("MPA", "pfet_01v8_lvt", "pa VBP VDD VDD", "W=80 L=6 nf=4", "450 um2 class, offset budget"),
            ("MPAC", "pfet_01v8_lvt", "GA VBPC pa VDD", "W=80 L=1 nf=4", "cascode, high output resistance"),
            ("MPX", "pfet_01v8_lvt", "px VBP VDD VDD", "W=80 L=6 nf=4", "matched to MPA"),
            ("MPXC", "pfet_01v8_lvt", "GB VBPC px VDD", "W=80 L=1 nf=4", "matched to MPAC"),
        ]),
        ("TAIL", [
            ("MPT", "pfet_01v8_lvt", "TB VBP VDD VDD", "W=20 L=6 nf=1", "one finger of a 2Is source, 2.5 uA"),
            ("MTR", "nfet_01v8", "TB TB VSS VSS", "W=10 L=2 nf=1", "low density, small Vdsat at S"),
            ("MTF1", "nfet_01v8", "S TB VSS VSS", "W=20 L=2 nf=1", "fixed tail unit, 5 uA"),
            ("MTF2", "nfet_01v8", "S TB VSS VSS", "W=20 L=2 nf=1", "fixed tail unit"),
            ("MTF3", "nfet_01v8", "S TB VSS VSS", "W=20 L=2 nf=1", "fixed tail unit"),
            ("MTF4", "nfet_01v8", "S TB VSS VSS", "W=20 L=2 nf=1", "fixed tail unit"),
            ("MTF5", "nfet_01v8", "S TB VSS VSS", "W=20 L=2 nf=1", "fixed tail unit"),
            ("MTF6", "nfet_01v8", "S TB VSS VSS", "W=20 L=2 nf=1", "fixed tail unit"),
            ("MTV", "nfet_01v8", "S VCM VSS VSS", "W=@WTV L=@LTV nf=1", "strong inversion, low loop gain"),
        ]),
    ],
}

# RELAXATION CORE
CELLS["vfc_relax"] = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("IOUTP", "in"), ("IOUTN", "in"), ("VCM", "out"),
              ("VBN", "in"), ("VBNC", "in"), ("VBP", "in"), ("VBPC", "in"),
              ("Q", "in"), ("QB", "in"), ("EN", "in"), ("VC1", "out"), ("VC2", "out")],
    "groups": [
        ("OUTPUT DIODES AND COPIES", [
            ("MDP", "pfet_01v8_lvt", "IOUTP IOUTP VDD VDD", "W=60 L=8 nf=4", "lvt diode, 480 um2 for the f0 spread"),
            ("MDN", "pfet_01v8_lvt", "IOUTN IOUTN VDD VDD", "W=60 L=8 nf=4", "matched to MDP"),
            ("MCP", "pfet_01v8_lvt", "YS IOUTP VDD VDD", "W=60 L=8 nf=4", "IP into the charge node"),
            ("MCN", "pfet_01v8_lvt", "X IOUTN VDD VDD", "W=60 L=8 nf=4", "IN into the subtractor"),
        ]),
        ("I0 AND SUBTRACTOR", [
            ("MI0", "nfet_01v8", "x0 VBN VSS VSS", "W=@WI0 L=2 nf=1", "I0 = 2.2 Is from the 10 uA unit"),
            ("MI0C", "nfet_01v8", "X VBNC x0 VSS", "W=@WI0 L=1 nf=1", "cascode, I0 free of Vx"),
            ("MX", "pfet_01v8_lvt", "X X VDD VDD", "W=60 L=8 nf=4", "diode takes I0 - IN"),
            ("MXC", "pfet_01v8_lvt", "YS X VDD VDD", "W=60 L=8 nf=4", "matched to MX"),
            ("MCAS", "pfet_01v8_lvt", "Z VBPC YS VDD", "W=40 L=0.5 nf=2", "wide, low Vsg leaves the copies 0.3 V"),
        ]),
        ("STEERING", [
            ("MS1P", "pfet_01v8", "VC1 QBN Z VDD", "W=2 L=0.15 nf=1", "on while Q low"),
            ("MS1N", "nfet_01v8", "VC1 QB Z VSS", "W=1 L=0.15 nf=1", "low half of the ramp"),
            ("MS2P", "pfet_01v8", "VC2 QN Z VDD", "W=2 L=0.15 nf=1", "on while Q high"),
            ("MS2N", "nfet_01v8", "VC2 Q Z VSS", "W=1 L=0.15 nf=1", "low half of the ramp"),
        ]),
        ("LOCAL INVERTERS", [
            ("MIQP", "pfet_01v8", "QN Q VDD VDD", "W=0.84 L=0.15 nf=1", "minimum, drives MS2P and the NAND"),
            ("MIQN", "nfet_01v8", "QN Q VSS VSS", "W=0.42 L=0.15 nf=1", "minimum"),
            ("MIBP", "pfet_01v8", "QBN QB VDD VDD", "W=0.84 L=0.15 nf=1", "minimum, drives MS1P"),
            ("MIBN", "nfet_01v8", "QBN QB VSS VSS", "W=0.42 L=0.15 nf=1", "minimum"),
        ]),
        ("DISCHARGE", [
            ("MD1", "nfet_01v8", "VC1 D1 VSS VSS", "W=2 L=0.15 nf=1", "empties C1 within 5 ns"),
            ("MD2", "nfet_01v8", "VC2 D2 VSS VSS", "W=2 L=0.15 nf=1", "empties C2 within 5 ns"),
            ("MGP1", "pfet_01v8", "d1a EN VDD VDD", "W=0.84 L=0.15 nf=1", "OAI, EN low holds C1 empty"),
            ("MGP2", "pfet_01v8", "d1m QN VDD VDD", "W=1.68 L=0.15 nf=1", "two in series, 2x width"),
            ("MGP3", "pfet_01v8", "d1a QB d1m VDD", "W=1.68 L=0.15 nf=1", "two in series, 2x width"),
            ("MGN1", "nfet_01v8", "d1a QN d1s VSS", "W=0.84 L=0.15 nf=1", "two in series, 2x width"),
            ("MGN3", "nfet_01v8", "d1a QB d1s VSS", "W=0.84 L=0.15 nf=1", "Q and QB both high: no discharge"),
            ("MGN2", "nfet_01v8", "d1s EN VSS VSS", "W=0.84 L=0.15 nf=1", "two in series, 2x width"),
            ("MHP1", "pfet_01v8", "d2m QBN VDD VDD", "W=1.68 L=0.15 nf=1", "NOR(QBN, Q), two in series"),
            ("MHP2", "pfet_01v8", "d2a Q d2m VDD", "W=1.68 L=0.15 nf=1", "two in series, 2x width"),
            ("MHN1", "nfet_01v8", "d2a QBN VSS VSS", "W=0.42 L=0.15 nf=1", "minimum"),
            ("MHN2", "nfet_01v8", "d2a Q VSS VSS", "W=0.42 L=0.15 nf=1", "Q and QB both high: no discharge"),
        ]),
        ("DISCHARGE DELAY", [
            ("MDA1P", "pfet_01v8", "d1b d1a VDD VDD", "W=0.84 L=0.5 nf=1", "long L, holds S until the latch commits"),
            ("MDA1N", "nfet_01v8", "d1b d1a VSS VSS", "W=0.42 L=0.5 nf=1", "long L for delay"),
            ("MDB1P", "pfet_01v8", "D1 d1b VDD VDD", "W=0.84 L=0.5 nf=1", "long L for delay"),
            ("MDB1N", "nfet_01v8", "D1 d1b VSS VSS", "W=0.42 L=0.5 nf=1", "long L for delay"),
            ("MDA2P", "pfet_01v8", "d2b d2a VDD VDD", "W=0.84 L=0.5 nf=1", "long L, holds R until the latch commits"),
            ("MDA2N", "nfet_01v8", "d2b d2a VSS VSS", "W=0.42 L=0.5 nf=1", "long L for delay"),
            ("MDB2P", "pfet_01v8", "D2 d2b VDD VDD", "W=0.84 L=0.5 nf=1", "long L for delay"),
            ("MDB2N", "nfet_01v8", "D2 d2b VSS VSS", "W=0.42 L=0.5 nf=1", "long L for delay"),
        ]),
        ("STARVED SIDE RELEASE", [
            ("MKP", "pfet_01v8_lvt", "kp IOUTP VDD VDD", "W=15 L=8 nf=1", "one finger of MDP, IP / 4"),
            ("MKPN", "nfet_01v8", "kp VBN VSS VSS", "W=0.5 L=16 nf=1", "0.16 uA, trips at IP below 0.6 uA"),
            ("MKPIP", "pfet_01v8", "kpb kp VDD VDD", "W=0.42 L=1 nf=1", "slow node, small inverter"),
            ("MKPIN", "nfet_01v8", "kpb kp VSS VSS", "W=0.42 L=1 nf=1", "small inverter"),
            ("MKPD", "nfet_01v8", "VCM kpb kl VSS", "W=1 L=1 nf=1", "switch, sinks the limited current from VCM"),
            ("MKN", "pfet_01v8_lvt", "kn IOUTN VDD VDD", "W=15 L=8 nf=1", "one finger of MDN, IN / 4"),
            ("MKNN", "nfet_01v8", "kn VBN VSS VSS", "W=0.5 L=16 nf=1", "0.16 uA, trips at IN below 0.6 uA"),
            ("MKNIP", "pfet_01v8", "knb kn VDD VDD", "W=0.42 L=1 nf=1", "small inverter"),
            ("MKNIN", "nfet_01v8", "knb kn VSS VSS", "W=0.42 L=1 nf=1", "small inverter"),
            ("MKND", "nfet_01v8", "VCM knb kl VSS", "W=1 L=1 nf=1", "switch"),
            ("MKL", "nfet_01v8", "kl VBN VSS VSS", "W=0.42 L=2 nf=1", "1 uA, a fifth of the replica"),
        ]),
        ("CAPACITORS", [
            ("C1", "cap_mim_m3_1", "VC1 VSS", "W=@WC L=@WC MF=1", "C Vth = I0 (1 - 2 td f0) / (2 f0)"),
            ("C2", "cap_mim_m3_1", "VC2 VSS", "W=@WC L=@WC MF=1", "matched to C1"),
        ]),
        ("COMMON-MODE SENSE", [
            ("MSP", "pfet_01v8_lvt", "NS IOUTP VDD VDD", "W=30 L=8 nf=2", "half of MDP, loop error under 1%"),
            ("MSN", "pfet_01v8_lvt", "NS IOUTN VDD VDD", "W=30 L=8 nf=2", "half of MDN"),
            ("MNS", "nfet_01v8", "NS NS VSS VSS", "W=10 L=10 nf=1", "sums (IP + IN) / 2, 100 um2 for matching"),
            ("MNS2", "nfet_01v8", "VCM NS VSS VSS", "W=10 L=10 nf=1", "matched to MNS"),
            ("MPQ", "pfet_01v8_lvt", "rq VBP VDD VDD", "W=40 L=6 nf=2", "replica, two fingers of a 2Is source"),
            ("MPQC", "pfet_01v8_lvt", "VCM VBPC rq VDD", "W=40 L=1 nf=2", "two fingers of its cascode"),
            ("MCC", "nfet_01v8", "VSS vcz VSS VSS", "W=@WCC L=20 nf=1", "dominant loop pole"),
            ("RZ", "res_high_po_0p35", "VCM vcz VSS", "L=@LZ", "zero near the output diode pole"),
        ]),
    ],
}

# COMPARATOR
CELLS["vfc_comp"] = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("INP", "in"), ("INN", "in"), ("VBN", "in"), ("OUT", "out")],
    "groups": [
        ("INPUT PAIR", [
            ("M1", "nfet_01v8_lvt", "mirror INP tail VSS", "W=4 L=0.5 nf=2", "weak inversion for gm, short L, light stage1"),
            ("M2", "nfet_01v8_lvt", "stage1 INN tail VSS", "W=4 L=0.5 nf=2", "matched to M1"),
            ("M5", "nfet_01v8", "tail VBN VSS VSS", "W=2 L=2 nf=1", "half the bias unit, 5 uA"),
        ]),
        ("MIRROR LOAD", [
            ("M3", "pfet_01v8_lvt", "mirror mirror VDD VDD", "W=0.7 L=0.35 nf=1", "small gate keeps the mirror pole high"),
            ("M4", "pfet_01v8_lvt", "stage1 mirror VDD VDD", "W=0.7 L=0.35 nf=1", "matched to M3"),
        ]),
        ("SECOND STAGE", [
            ("M6", "pfet_01v8_lvt", "stage2 stage1 VDD VDD", "W=1.4 L=0.35 nf=1", "twice M3, balanced at M7's 5 uA"),
            ("M7", "nfet_01v8", "stage2 VBN VSS VSS", "W=2 L=2 nf=1", "5 uA sink, falling slew of stage2"),
            ("M10", "nfet_01v8", "stage1 VBN VSS VSS", "W=0.42 L=10 nf=1", "0.2 uA bleed, OUT low while the bias starts"),
        ]),
        ("OUTPUT INVERTER", [
            ("M8", "pfet_01v8_lvt", "OUT stage2 VDD VDD", "W=1 L=0.35 nf=1", "drives the latch input in under 1 ns"),
            ("M9", "nfet_01v8", "OUT stage2 VSS VSS", "W=0.42 L=0.15 nf=1", "minimum device"),
        ]),
    ],
}

# SR LATCH
CELLS["vfc_latch"] = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("S", "in"), ("R", "in"), ("EN", "in"),
              ("Q", "out"), ("QB", "out"), ("FOUT", "out")],
    "groups": [
        ("ENABLE INVERTER", [
            ("M1", "pfet_01v8", "ENB EN VDD VDD", "W=0.84 L=0.15 nf=1", "EN is static, minimum size"),
            ("M2", "nfet_01v8", "ENB EN VSS VSS", "W=0.42 L=0.15 nf=1", "EN is static, minimum size"),
        ]),
        ("Q SIDE NOR3 (R, ENB, QB)", [
            ("M3", "pfet_01v8", "q_stack1 R VDD VDD", "W=1.26 L=0.15 nf=1", "three in series, 3x width"),
            ("M4", "pfet_01v8", "q_stack2 ENB q_stack1 VDD", "W=1.26 L=0.15 nf=1", "three in series, 3x width"),
            ("M5", "pfet_01v8", "q_core qb_core q_stack2 VDD", "W=1.26 L=0.15 nf=1", "late input next to the output"),
            ("M6", "nfet_01v8", "q_core R VSS VSS", "W=0.42 L=0.15 nf=1", "one device pulls down, minimum"),
            ("M7", "nfet_01v8", "q_core ENB VSS VSS", "W=0.42 L=0.15 nf=1", "one device pulls down, minimum"),
            ("M8", "nfet_01v8", "q_core qb_core VSS VSS", "W=0.42 L=0.15 nf=1", "one device pulls down, minimum"),
        ]),
        ("R INVERTER", [
            ("M25", "pfet_01v8", "RB R VDD VDD", "W=0.84 L=0.15 nf=1", "minimum"),
            ("M26", "nfet_01v8", "RB R VSS VSS", "W=0.42 L=0.15 nf=1", "minimum"),
        ]),
        ("QB SIDE AOI (S AND NOT R, Q)", [
            ("M9", "pfet_01v8", "qb_stack S VDD VDD", "W=0.84 L=0.15 nf=1", "two in series, 2x width"),
            ("M27", "pfet_01v8", "qb_stack RB VDD VDD", "W=0.84 L=0.15 nf=1", "R high holds qb_core up"),
            ("M10", "pfet_01v8", "qb_core q_core qb_stack VDD", "W=0.84 L=0.15 nf=1", "late input next to the output"),
            ("M11", "nfet_01v8", "qb_core S qb_set VSS", "W=0.84 L=0.15 nf=1", "S only counts while R is low"),
            ("M28", "nfet_01v8", "qb_set RB VSS VSS", "W=0.84 L=0.15 nf=1", "two in series, 2x width"),
            ("M12", "nfet_01v8", "qb_core q_core VSS VSS", "W=0.42 L=0.15 nf=1", "one device pulls down, minimum"),
        ]),
        ("Q OUTPUT FROM Q_CORE", [
            ("M13", "pfet_01v8", "qn_int q_core VDD VDD", "W=0.84 L=0.15 nf=1", "light load on the core"),
            ("M14", "nfet_01v8", "qn_int q_core VSS VSS", "W=0.42 L=0.15 nf=1", "light load on the core"),
            ("M15", "pfet_01v8", "Q qn_int VDD VDD", "W=1.26 L=0.15 nf=1", "30 fF switch load and buffer"),
            ("M16", "nfet_01v8", "Q qn_int VSS VSS", "W=0.64 L=0.15 nf=1", "30 fF switch load and buffer"),
        ]),
        ("QB OUTPUT FROM QB_CORE", [
            ("M21", "pfet_01v8", "qbn_int qb_core VDD VDD", "W=0.84 L=0.15 nf=1", "light load on the core"),
            ("M22", "nfet_01v8", "qbn_int qb_core VSS VSS", "W=0.42 L=0.15 nf=1", "light load on the core"),
            ("M23", "pfet_01v8", "QB qbn_int VDD VDD", "W=1.26 L=0.15 nf=1", "30 fF switch load"),
            ("M24", "nfet_01v8", "QB qbn_int VSS VSS", "W=0.64 L=0.15 nf=1", "30 fF switch load"),
        ]),
        ("FOUT BUFFER", [
            ("M17", "pfet_01v8", "fout_b Q VDD VDD", "W=0.84 L=0.15 nf=1", "light load on Q, minimum"),
            ("M18", "nfet_01v8", "fout_b Q VSS VSS", "W=0.42 L=0.15 nf=1", "light load on Q, minimum"),
            ("M19", "pfet_01v8", "FOUT fout_b VDD VDD", "W=1.26 L=0.15 nf=1", "25 fF counter input and wire"),
            ("M20", "nfet_01v8", "FOUT fout_b VSS VSS", "W=0.64 L=0.15 nf=1", "25 fF counter input and wire"),
        ]),
    ],
}

# TUNED SIZES
PARAMS = {
    "W1": 12, "L1": 3,
    "W5": 5, "L5": 2, "WB": 40,
    "WI0": 4.3, "WCC": 40, "WTV": 10, "LTV": 4, "LZ": 10, "WC": 36.7,
}

# SCHEMATIC WRITER
PIN_OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
PIN_ORDER = {"nfet": "DGSB", "pfet": "DGSB", "res": ["P", "M", "B"], "cap": ["c0", "c1"]}
PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def family(model):
    if model.startswith("nfet"):
        return "nfet"
    if model.startswith("pfet"):
        return "pfet"
    if model.startswith("res"):
        return "res"
    return "cap"


def sizes(text):
    for key, value in PARAMS.items():
        text = text.replace("@" + key, str(value))
    if "@" in text:
        sys.exit(f"unset size in '{text}'")
    return dict(item.split("=") for item in text.split())


def label(x, y, net, right, count):
    flip = 1 if right else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count} sig_type=std_logic lab={net}}}\n"


def schematic(cell):
    spec = CELLS[cell]
    port_names = {name for name, _ in spec["ports"]}
    out = [HEADER, "T {Typed out by xschem/cells.py from its tables; edit them there} -300 -760 0 0 0.3 0.3 {}\n"]
    for index, (name, direction) in enumerate(spec["ports"]):
        out.append(f"C {{{PORT_SYMBOL[direction]}}} -300 {-600 + 40 * index} 0 0 "
                   f"{{name=p{index + 1} lab={name}}}\n")
    labels = 0
    internal = []
    for column, (title, devices) in enumerate(spec["groups"]):
        x0 = 560 * column
        out.append(f"T {{{title}}} {x0} -760 0 0 0.4 0.4 {{}}\n")
        for row, (name, model, pins, size, reason) in enumerate(devices):
            x, y = x0, -640 + 140 * row
            kind = family(model)
            nets = pins.split()
            order = PIN_ORDER[kind]
            values = sizes(size)
            if kind in ("nfet", "pfet"):
                attrs = (f"name={name}\nW={values['W']}\nL={values['L']}\nnf={values['nf']}\n"
                         f"mult=1\nmodel={model}\nspiceprefix=X\n")
            elif kind == "res":
                attrs = f"name={name}\nW=0.35\nL={values['L']}\nmodel={model}\nspiceprefix=X\nmult=1\n"
            else:
                attrs = (f"name={name}\nmodel={model}\nW={values['W']}\nL={values['L']}\n"
                         f"MF={values['MF']}\nspiceprefix=X\n")
            out.append(f"C {{{KIT}{model}.sym}} {x} {y} 0 0 {{{attrs}}}\n")
            for pin, net in zip(order, nets):
                dx, dy = PIN_OFFSETS[kind][pin]
                labels += 1
                out.append(label(x + dx, y + dy, net, dx >= 0, labels))
                if net not in port_names and net not in internal:
                    internal.append(net)
            out.append(f"T {{{reason}}} {x + 130} {y - 10} 0 0 0.25 0.25 {{}}\n")

    # wire load on every internal net
    x0 = 560 * len(spec["groups"])
    out.append(f"T {{WIRE LOAD}} {x0} -760 0 0 0.4 0.4 {{}}\n")
    for row, net in enumerate(internal):
        x, y = x0 + 200 * (row // 8), -640 + 140 * (row % 8)
        out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=CW{row + 1}\nm=1\nvalue=1f\n"
                   f"footprint=1206\ndevice=\"ceramic capacitor\"}}\n")
        labels += 2
        out.append(label(x, y - 30, net, True, labels - 1))
        out.append(label(x, y + 30, "VSS", True, labels))
    out.append(f"T {{1 fF estimated wire load}} {x0} -680 0 0 0.25 0.25 {{}}\n")
    return "".join(out)


def symbol(cell):
    ports = CELLS[cell]["ports"]
    left = [p for p in ports if p[1] != "out"]
    right = [p for p in ports if p[1] == "out"]
    half = 40 * max(len(left), len(right)) // 2 + 30
    out = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
                                  'template="name=x1"\n}')]
    out.append(f"L 4 -100 {-half} 100 {-half} {{}}\nL 4 -100 {half} 100 {half} {{}}\n"
               f"L 4 -100 {-half} -100 {half} {{}}\nL 4 100 {-half} 100 {half} {{}}\n")
    out.append(f"T {{@symname}} -40 -6 0 0 0.3 0.3 {{}}\nT {{@name}} 105 {-half - 20} 0 0 0.2 0.2 {{}}\n")
    direction = {"in": "in", "out": "out", "io": "inout"}
    rows = {-1: 0, 1: 0}
    for name, kind in ports:
        side = 1 if kind == "out" else -1
        y = -half + 30 + 40 * rows[side]
        rows[side] += 1
        x = 120 * side
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction[kind]}}}\n")
        out.append(f"L 4 {x} {y} {100 * side} {y} {{}}\n")
        flip = 0 if side < 0 else 1
        out.append(f"T {{{name}}} {95 * side if side > 0 else -95} {y - 4} 0 {flip} 0.2 0.2 {{}}\n")
    return "".join(out)


def main():
    out = HERE
    args = sys.argv[1:]
    if args[:1] == ["--out"]:
        out = Path(args[1])
        out.mkdir(parents=True, exist_ok=True)
        args = args[2:]
    for cell in args or list(CELLS):
        (out / f"{cell}.sch").write_text(schematic(cell))
        (out / f"{cell}.sym").write_text(symbol(cell))


if __name__ == "__main__":
    main()
