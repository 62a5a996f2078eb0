# DEVICES
# name, symbol, pins in symbol order, then parameters
set devices {
    {MNC8 nmos {IBIAS IBIAS nb VSS} 16u 0.5u 4}
    {M8 nmos {nb nb VSS VSS} 16u 2u 4}
    {M5 nmos {tail nb VSS VSS} 32u 2u 8}
    {MB1 nmos {d1 nb VSS VSS} 8u 2u 2}
    {MB1C nmos {vbp IBIAS d1 VSS} 8u 0.5u 2}
    {MB2 nmos {vcp nb VSS VSS} 4u 8u 2}
    {MFB nmos {vn7 nb VSS VSS} 3u 2u 2}
    {M1 nmos {fb INP tail VSS} 8u 1u 8}
    {M2 nmos {fa INN tail VSS} 8u 1u 8}
    {M9C nmos {d3 IBIAS s9 VSS} 4u 0.3u 2}
    {M10C nmos {o1 IBIAS s10 VSS} 4u 0.3u 2}
    {M9 nmos {s9 d3 VSS VSS} 2u 1u 4}
    {M10 nmos {s10 d3 VSS VSS} 2u 1u 4}
    {M7 nmos {OUT vn7 VSS VSS} 140u 0.7u 28}
    {M7R nmos {zt vn7 VSS VSS} 20u 0.7u 4}
    {MF pmos {vn7 tail zt VDD} 4u 0.5u 2}
    {MPB pmos {vbp vbp VDD VDD} 12u 1u 2}
    {M3 pmos {fa vbp VDD VDD} 48u 1u 8}
    {M4 pmos {fb vbp VDD VDD} 48u 1u 8}
    {M3C pmos {d3 vcp fa VDD} 24u 0.3u 4}
    {M4C pmos {o1 vcp fb VDD} 24u 0.3u 4}
    {MPC pmos {vcp vcp VDD VDD} 2u 2u 2}
    {MP7 pmos {zt vbp VDD VDD} 24u 1u 4}
    {M6 pmos {OUT o1 VDD VDD} 20u 0.13u 4}
    {MD1 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD2 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD3 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD4 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD5 nmos {VSS VSS VSS VSS} 4u 2u 1}
    {MD6 nmos {VSS VSS VSS VSS} 4u 2u 1}
    {MD7 nmos {VSS VSS VSS VSS} 5u 0.7u 1}
    {MD8 nmos {VSS VSS VSS VSS} 5u 0.7u 1}
    {MD9 nmos {VSS VSS VSS VSS} 0.5u 1u 1}
    {MD10 nmos {VSS VSS VSS VSS} 0.5u 1u 1}
    {MD11 pmos {VDD VDD VDD VDD} 6u 1u 1}
    {MD12 pmos {VDD VDD VDD VDD} 6u 1u 1}
}

# ROWS
# The layout's rows: each device by its letter, the finger pattern with D for a dummy (two rows for the pair), and the dummies from left to right
set rows {
    {pair {A M1 B M2} {DAABBBBAAD DBBAAAABBD} {MD1 MD2 MD3 MD4}}
    {bias {A M8 B M5 C MB1} {DBBBBAACCAABBBBD} {MD5 MD6}}
    {sink {A M7R B M7} {DBBBBBBBBBBBBBBAAAABBBBBBBBBBBBBBD} {MD7 MD8}}
    {load {A M9 B M10} {DBBAAAABBD} {MD9 MD10}}
    {sources {A MPB B M3 C M4 E MP7} {DCCBBCCBBEEAAEEBBCCBBCCD} {MD11 MD12}}
    {reference {A MNC8} {AAAA} {}}
    {vbp_cascode {A MB1C} {AA} {}}
    {vcp_sink {A MB2} {AA} {}}
    {loop_sink {A MFB} {AA} {}}
    {cascode_9 {A M9C} {AA} {}}
    {cascode_10 {A M10C} {AA} {}}
    {cascode_3 {A M3C} {AAAA} {}}
    {cascode_4 {A M4C} {AAAA} {}}
    {vcp_diode {A MPC} {AA} {}}
    {loop_follower {A MF} {AA} {}}
    {output {A M6} {AAAA} {}}
}

set passives {
    {RZ rppd {o1 nz} {w 0.5e-6 l 24e-6 body VSS}}
    {CC1 cmim {nz OUT} {w 8.5e-6 l 8.5e-6}}
    {CC2 cmim {nz OUT} {w 8.5e-6 l 8.5e-6}}
    {CC3 cmim {nz OUT} {w 8.5e-6 l 8.5e-6}}
    {CC4 cmim {nz OUT} {w 8.5e-6 l 8.5e-6}}
    {CZ cmim {vn7 VSS} {w 8e-6 l 8e-6}}
}

# name and xschem pin symbol
set ports {VDD iopin VSS iopin INP ipin INN ipin OUT opin IBIAS ipin}
