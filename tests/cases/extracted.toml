[[spec]]
name = "ring_top"
figure = "ring.fmax_mhz"
min = 750
about = "top band of the test ring"
