# icduo xschem set-up

# Load the kit's set-up for ihp-sg13g2, whatever PDK the shell names
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Write each cell as a subcircuit
set top_is_subckt 1
set netlist_dir [file normalize build/netlist]
