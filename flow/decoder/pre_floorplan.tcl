# the stock floorplan step resizes for timing without the flow's dont-use list
set_dont_use $::env(DONT_USE_CELLS)

# synthesis buffers fanout as if a buf_1 drove every input, so its buffers go
# before the resizing, which then sizes the gates instead
remove_buffers
