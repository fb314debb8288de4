# Residual curve refused a sign-off table

The first residual curve made from a real sign-off table stopped with "6
fields" on a `trim_coverage` row. signoff writes a statistic's place as a
quoted field holding a comma ("tt, 3sigma of 20 samples"), and the reader
split every line at each comma. The table is now read as CSV with quoted
fields, and the tests hold a quoted row beside the residual rows.
