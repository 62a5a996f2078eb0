# Values from the kit's DRC rule values, each under its rule name, in microns except the areas MIM.f and MIM.g in square microns.
namespace eval ardmesh {
    variable rules [dict create \
        grid    0.005 \
        Act.a   0.15 \
        Act.b   0.21 \
        Gat.a   0.13 \
        Gat.b   0.18 \
        Gat.c   0.18 \
        Gat.d   0.07 \
        Cnt.a   0.16 \
        Cnt.b   0.18 \
        Cnt.c   0.07 \
        Cnt.d   0.07 \
        Cnt.e   0.14 \
        Cnt.f   0.11 \
        M1.a    0.16 \
        M1.b    0.18 \
        M1.c1   0.05 \
        M2.a    0.20 \
        M2.b    0.21 \
        M2.c1   0.05 \
        V1.a    0.19 \
        V1.b    0.22 \
        V1.c    0.01 \
        M5.b    0.21 \
        M5.f    0.60 \
        TV1.a   0.42 \
        TV1.c   0.10 \
        TV1.d   0.42 \
        TM1.a   1.64 \
        TM1.b   1.64 \
        MIM.a   1.14 \
        MIM.b   0.60 \
        MIM.c   0.60 \
        MIM.d   0.36 \
        MIM.e   0.60 \
        MIM.f   1.30 \
        MIM.g   5625.0 \
        NW.a    0.62 \
        NW.c    0.31 \
        NW.e    0.24 \
        pSD.d   0.18 \
        LU.b    20.0 \
        LU.d1   6.0 \
    ]

    variable devices [dict create \
        sg13_lv_nmos {diff ndiff contact ndc well {}} \
        sg13_lv_pmos {diff pdiff contact pdc well nwell} \
    ]

    variable taps [dict create \
        ptap {diff psd contact psc well {}} \
        ntap {diff nsd contact nsc well nwell} \
    ]
}

proc ardmesh::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "ardmesh: no rule $name in the rule table"
    }
    return [dict get $rules $name]
}
