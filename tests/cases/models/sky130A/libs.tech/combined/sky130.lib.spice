* Made-up model library for the include tests, in the kit's form
.lib ss
.param corner_factor=1
.include "devices.spice"
.endl

.lib tt
.include "devices.spice"
.endl
