# The flow buffers every output port before placement, cmp_clk among them, and the clock tree then
# skips the gated clock's net because a buffer hangs on it already. That buffer is removed here, so
# that the tree is built and cmp_clk is driven from the tree's root net.
set port_net [[[ord::get_db_block] findBTerm cmp_clk] getNet]
set driver [$port_net getFirstOutput]
if {$driver != "NULL"} {
    set buffer [$driver getInst]
    if {[string match sg13g2_buf_* [[$buffer getMaster] getName]]} {
        puts "Removing [$buffer getName], the port buffer of cmp_clk, before the clock tree"
        remove_buffers [get_cells [$buffer getName]]
    }
}
