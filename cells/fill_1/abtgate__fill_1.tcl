# abtgate__fill_1: one site of rails, wells and implant bands; no devices (specification, section 4, C-fill).
namespace eval ::abtgate::fill_1 {}
proc ::abtgate::fill_1::info {} {
    return {name abtgate__fill_1 kind fill lefclass {CORE SPACER} inputs {} outputs {} function {}}
}
proc ::abtgate::fill_1::_defaults {} {
    return [dict merge [::abt::row_defaults] {sites 1}]
}
proc ::abtgate::fill_1::_check {p} { return [::abt::row_check $p] }
proc ::abtgate::fill_1::_draw {p} {
    ::abt::row_draw $p
    ::abt::supply_pins [dict get $p width] 1
}
