# No clock tree: the gated clocks drive seven flip-flops between them, and a tree's buffers would leak in
# power-down
remove_buffers [get_cells clkbuf_*]
