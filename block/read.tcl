# Technology, site and cells, then the netlist

read_lef $block::tech_lef
read_lef $block::site_lef
foreach path $block::cell_lefs {
    read_lef $path
}
read_liberty $block::liberty

read_verilog $block::netlist
link_design $block::top
