* small model header, section tt of the small library
.lib "spice_library.lib" tt
.temp 25
