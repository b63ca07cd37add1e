# Run after hold repair, with the Liberty and the dont_use list that CTS had.
report_buffers -filtered
