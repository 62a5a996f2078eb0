cross-check of the gm/Id table at sg13_lv_nmos, mos_tt, 27 C, L 1 um, gm/Id 15

.lib cornerMOSlv.lib mos_tt
.temp 27

vdrain drain 0 0.6
vcheck gcheck 0 dc 0.3007 ac 1
xcheck drain gcheck 0 0 sg13_lv_nmos w=20u l=1u ng=2
vsame gsame 0 dc 0.3007 ac 1
xsame drain gsame 0 0 sg13_lv_nmos w=10u l=1u ng=1

vgate gate 0 0.3007
xfinger1 drain gate 0 0 sg13_lv_nmos w=1u l=1u ng=1
xfinger2 drain gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
xfinger5 drain gate 0 0 sg13_lv_nmos w=5u l=1u ng=1
xfinger10 drain gate 0 0 sg13_lv_nmos w=10u l=1u ng=1
xfinger20 drain gate 0 0 sg13_lv_nmos w=20u l=1u ng=1

.control

* AT THE TABLE VGS
op
let check_gm_id = @n.xcheck.nsg13_lv_nmos[gm] / @n.xcheck.nsg13_lv_nmos[ids]
let check_id_per_w = @n.xcheck.nsg13_lv_nmos[ids] / 20
let check_fug = @n.xcheck.nsg13_lv_nmos[fug]
let finger2_gm_id = @n.xfinger2.nsg13_lv_nmos[gm] / @n.xfinger2.nsg13_lv_nmos[ids]
let finger2_id_per_w = @n.xfinger2.nsg13_lv_nmos[ids] / 2
print check_gm_id check_id_per_w check_fug finger2_gm_id finger2_id_per_w

* GATE CAPACITANCE FROM THE GATE CURRENT
ac lin 1 1e6 1e6
let check_cgg_per_w = -imag(i(vcheck)) / (2 * pi * 1e6) / 20
let same_cgg_per_w = -imag(i(vsame)) / (2 * pi * 1e6) / 10
print check_cgg_per_w same_cgg_per_w

* AT GM/ID 15 FOR EACH FINGER WIDTH
save gate @n.xfinger1.nsg13_lv_nmos[ids] @n.xfinger1.nsg13_lv_nmos[gm] @n.xfinger2.nsg13_lv_nmos[ids] @n.xfinger2.nsg13_lv_nmos[gm] @n.xfinger5.nsg13_lv_nmos[ids] @n.xfinger5.nsg13_lv_nmos[gm] @n.xfinger10.nsg13_lv_nmos[ids] @n.xfinger10.nsg13_lv_nmos[gm] @n.xfinger20.nsg13_lv_nmos[ids] @n.xfinger20.nsg13_lv_nmos[gm]
dc vgate 0.1 0.6 0.001
foreach width 1 2 5 10 20
    let ratio = @n.xfinger{$width}.nsg13_lv_nmos[gm] / @n.xfinger{$width}.nsg13_lv_nmos[ids]
    let density = @n.xfinger{$width}.nsg13_lv_nmos[ids] / $width
    meas dc finger{$width}_vgs find v(gate) when ratio=15 cross=1
    meas dc finger{$width}_id_per_w find density when ratio=15 cross=1
end
.endc
.end
