# test input of tests/test_mcreport.py: the predicted sigmas of the bias block, against the samples of bias_samples.csv
# core_sigma_pct lies 9.9 % above 10 %, copy_sigma_pct 10.1 % above 3 % and ib1_sigma_pct 9.75 % below 4 %

[predicted]
iref = 2.0e-08
copy = 5.0e-09
code = 8
core_sigma_pct = 10.99
copy_sigma_pct = 3.303
ib1_sigma_pct = 3.61
