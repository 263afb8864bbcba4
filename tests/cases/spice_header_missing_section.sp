* small model header that names a section the library lacks
.lib "spice_library.lib" ss
.temp 25
