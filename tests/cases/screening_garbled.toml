# Screening file that names a mismatch sample as if it were a corner

[iip3_error_db]
typical = [0.2]
sample_9 = [0.1]

[icp1db_correction_db]

[vce_peak_correction_v]
