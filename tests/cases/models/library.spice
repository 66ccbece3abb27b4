* models: made-up model library with two sections, for the cut
.lib typ
.param nokit_shift=0.0
.include "parts.spice"
.endl typ

.lib other
.param nokit_never=1
.endl other
