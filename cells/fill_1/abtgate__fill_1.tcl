# abtgate__fill_1: 1 site of rails, wells and implant bands; no devices (specification, section 4, C-fill).
::abt::fill_recipe fill_1 1
