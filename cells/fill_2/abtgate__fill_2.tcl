# abtgate__fill_2: 2 sites of rails, wells and implant bands; no devices (specification, section 4, C-fill).
namespace eval ::abtgate::fill_2 {}
proc ::abtgate::fill_2::info {} {
    return {name abtgate__fill_2 kind fill lefclass {CORE SPACER} inputs {} outputs {} function {}}
}
proc ::abtgate::fill_2::_defaults {} {
    return [dict merge [::abt::row_defaults] {sites 2}]
}
proc ::abtgate::fill_2::_check {p} { return [::abt::row_check $p] }
proc ::abtgate::fill_2::_draw {p} {
    ::abt::row_draw $p
    ::abt::supply_pins [dict get $p width] 1
}
