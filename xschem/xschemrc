# ============================================================================
# xschemrc                  symbol paths for the leaf cells
# ============================================================================
set XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :/usr/local/share/xschem/xschem_library/devices
set undo_type memory
