* Small model library for model_sections: two sections, a call and a comment
.lib tt
.param mc_mm_switch=0
.endl tt
* .lib ss is a comment
.LIB ff
.lib "other.spice" ss
.endl ff
