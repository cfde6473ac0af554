# kit set-up first, then the project's symbols
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
set project_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_xschem

# netlists from the GUI go where the Makefile puts them
set netlist_dir [file dirname $project_xschem]/build/xschem
