# abtgate__fill_2: 2 sites of rails, wells and implant bands; no devices (specification, section 4, C-fill).
::abt::fill_recipe fill_2 2
