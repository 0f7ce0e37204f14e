"""Single-event transient thresholds and pulse models for sky130_fd_sc_hd."""
