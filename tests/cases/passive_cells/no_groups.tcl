generator {tclsh sizer/size.tcl}
