# abtgate__fill_4: 4 sites of rails, wells and implant bands; no devices (specification, section 4, C-fill).
namespace eval ::abtgate::fill_4 {}
proc ::abtgate::fill_4::info {} {
    return {name abtgate__fill_4 kind fill lefclass {CORE SPACER} inputs {} outputs {} function {}}
}
proc ::abtgate::fill_4::_defaults {} {
    return [dict merge [::abt::row_defaults] {sites 4}]
}
proc ::abtgate::fill_4::_check {p} { return [::abt::row_check $p] }
proc ::abtgate::fill_4::_draw {p} {
    ::abt::row_draw $p
    ::abt::supply_pins [dict get $p width] 1
}
