# Drive of outputs on TEST's network

# TEST also gates det_en and det_en_b, so their nets belong to its clock network, which
# repair_design leaves alone. Give their port buffers the drive that repair_design gives the
# other outputs for the same 0.5 pF (buf_8 at the slow corner).
set clock_output_cell sky130_fd_sc_hd__buf_8
foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getIoType] ne "OUTPUT"} continue
    foreach iterm [[$bterm getNet] getITerms] {
        if {![$iterm isOutputSignal]} continue
        set inst [$iterm getInst]
        set master [[$inst getMaster] getName]
        set driver [get_pins [$inst getName]/[[$iterm getMTerm] getName]]
        if {[sta::is_clock $driver] && [string match sky130_fd_sc_hd__buf_* $master]
            && $master ne $clock_output_cell} {
            puts "drive_clock_outputs: [$inst getName] $master -> $clock_output_cell ([$bterm getName])"
            replace_cell [get_cells [$inst getName]] $clock_output_cell
        }
    }
}
