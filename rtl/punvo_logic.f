rtl/punvo_tables.sv
rtl/punvo_logic_pkg.sv
rtl/punvo_reset_sync.sv
rtl/punvo_sync.sv
rtl/punvo_gray_counter.sv
rtl/punvo_watchdog.sv
rtl/punvo_sequencer.sv
rtl/punvo_band.sv
rtl/punvo_lock.sv
rtl/punvo_registers.sv
rtl/punvo_logic.sv
