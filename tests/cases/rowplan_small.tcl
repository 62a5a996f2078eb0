# A small device list and its rows for the row-plan tests: a pair, a mirror, a lone cascode
set small_devices {
    {M1 nmos {fb INP tail VSS} 4u 1u 4}
    {M2 nmos {fa INN tail VSS} 4u 1u 4}
    {MA nmos {nb nb VSS VSS} 8u 2u 2}
    {MB nmos {tail nb VSS VSS} 16u 2u 4}
    {MC nmos {o1 IBIAS s10 VSS} 4u 0.3u 2}
    {MD1 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD2 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD3 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD4 nmos {tail VSS tail VSS} 1u 1u 1}
    {MD5 nmos {VSS VSS VSS VSS} 4u 2u 1}
    {MD6 nmos {VSS VSS VSS VSS} 4u 2u 1}
}
set small_rows {
    {pair {A M1 B M2} {DAABBD DBBAAD} {MD1 MD2 MD3 MD4}}
    {mirror {A MA B MB} {DBBAABBD} {MD5 MD6}}
    {cascode {A MC} {AA} {}}
}
