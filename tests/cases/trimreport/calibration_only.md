Test input of tests/test_trimreport.py: a trim report judged at the calibration point alone, which must be refused.

# Trim of Gm under mismatch

## Points

| Temperature, C | Supply, V |
|---|---|
| 27 | 1.2 |

## Yield

| Corner | OTA | Passed | Yield | Least Gm, nA/V | Greatest Gm, nA/V |
|---|---|---|---|---|---|
| sf | 1 | 100 of 100 | 100.0 % | 9.512 (seed 3, 27 C, 1.2 V) | 10.480 (seed 7, 27 C, 1.2 V) |
