this is not a layout
rect 0 0 1 1
