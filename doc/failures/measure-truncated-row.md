# Truncated wrdata row read as data

## Symptom

`read_wrdata` accepted a wrdata file whose last row had been cut inside its last number, as a run that is killed while writing leaves it. The row still had the full count of columns, so the cut value (8.970306 in place of 8.97030622e-01) was returned as a sample without any error.

## Cause

The reader checked only the column count and the numeric form of every field. A number cut short is still a valid number.

## Fix

ngspice ends every row with a newline, so a file that does not end with one is now rejected with MeasureError as truncated. The case is kept as `tests/cases/rc_tran_truncated.txt` and is read by `test_read_wrdata_truncated_row_rejected`.
