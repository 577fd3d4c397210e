# ============================================================================
# xschemrc  symbol path of the tia views
# ============================================================================
set XSCHEM_LIBRARY_PATH "${XSCHEM_SHAREDIR}/xschem_library/devices:[file dirname [file normalize [info script]]]"
