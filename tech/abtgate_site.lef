# The abtgate site (abtgate specification, section 2.1): one column of a 3.33 um row.
# This text replaces the SITE definitions of the platform technology LEF (tech/techlef.tcl).
SITE abtgate_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.48 BY 3.33 ;
END abtgate_site

# Well layers, so that the body pins VPB (nwell) and VNB (pwell) of every cell have a layer.
LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE PWELL ;" ;
END pwell
