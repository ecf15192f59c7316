# abtgate__fill_4: 4 sites of rails, wells and implant bands; no devices (specification, section 4, C-fill).
::abt::fill_recipe fill_4 4
