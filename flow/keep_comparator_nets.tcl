# Comparator nets left alone

# Keep dec and valid unbuffered, and dec's loads at their synthesised sizes, because the lead of dec
# before valid was simulated with exactly those loads on the latch outputs.
set_dont_touch [get_nets {dec valid}]
foreach pin [get_pins -of_objects [get_nets dec]] {
  set_dont_touch [get_cells -of_objects $pin]
}
