"""Layout generators that write Magic Tcl."""
