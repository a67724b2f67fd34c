* A model set without the res_xhigh_po, so that a run against it fails.
.lib tt
.endl tt
