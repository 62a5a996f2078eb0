# DEVICES
# name, symbol, pins in symbol order, then parameters
set devices {
    {MNC8 nmos {IBIAS IBIAS nb VSS} 16u 0.5u 4}
    {M8 nmos {nb nb VSS VSS} 16u 2u 4}
    {M5 nmos {tail nb VSS VSS} 32u 2u 8}
    {MB1 nmos {d1 nb VSS VSS} 8u 2u 2}
    {MB1C nmos {vbp IBIAS d1 VSS} 8u 0.5u 2}
    {MB2 nmos {vcp nb VSS VSS} 8u 8u 2}
    {MLNB nmos {ls nb VSS VSS} 8u 8u 2}
    {MFB nmos {vn7 nb VSS VSS} 8u 8u 2}
    {M1 nmos {fb INP tail VSS} 8u 1u 8}
    {M2 nmos {fa INN tail VSS} 8u 1u 8}
    {M9C nmos {d3 IBIAS s9 VSS} 4u 0.5u 2}
    {M10C nmos {o1 IBIAS s10 VSS} 4u 0.5u 2}
    {M9 nmos {s9 d3 VSS VSS} 2u 1u 4}
    {M10 nmos {s10 d3 VSS VSS} 2u 1u 4}
    {MLN nmos {VDD o1 ls VSS} 32u 0.3u 8}
    {M7 nmos {OUT vn7 VSS VSS} 140u 1u 14}
    {M7R nmos {zt vn7 VSS VSS} 20u 1u 2}
    {MF nmos {VDD zt vn7 VSS} 2u 2u 1}
    {MPB pmos {vbp vbp VDD VDD} 4u 1u 2}
    {M3 pmos {fa vbp VDD VDD} 16u 1u 8}
    {M4 pmos {fb vbp VDD VDD} 16u 1u 8}
    {M3C pmos {d3 vcp fa VDD} 8u 0.5u 2}
    {M4C pmos {o1 vcp fb VDD} 8u 0.5u 2}
    {MPC pmos {vcp vcp VDD VDD} 1u 1.5u 1}
    {MLPB pmos {g6 vbp VDD VDD} 6u 1u 2}
    {MLP pmos {VSS ls g6 g6} 16u 0.3u 4}
    {MP7 pmos {zt vbp VDD VDD} 5u 1u 2}
    {M6 pmos {OUT g6 VDD VDD} 40u 0.13u 10}
    {MD1 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD2 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD3 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD4 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD5 nmos {VSS VSS VSS VSS} 4u 2u 1}
    {MD6 nmos {VSS VSS VSS VSS} 4u 2u 1}
    {MD7 nmos {VSS VSS VSS VSS} 10u 1u 1}
    {MD8 nmos {VSS VSS VSS VSS} 10u 1u 1}
    {MD9 nmos {VSS VSS VSS VSS} 0.5u 1u 1}
    {MD10 nmos {VSS VSS VSS VSS} 0.5u 1u 1}
    {MD11 pmos {VDD VDD VDD VDD} 2u 1u 1}
    {MD12 pmos {VDD VDD VDD VDD} 2u 1u 1}
}

set passives {
    {RZ rppd {o1 nz} {w 0.5e-6 l 15e-6 body VSS}}
    {CC cmim {nz OUT} {w 17e-6 l 17e-6}}
    {CZ cmim {vn7 VSS} {w 8e-6 l 8e-6}}
}

# name and xschem pin symbol
set ports {VDD iopin VSS iopin INP ipin INN ipin OUT opin IBIAS ipin}
