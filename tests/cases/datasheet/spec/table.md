| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, largest over all codes | at least -0.7, at most 0.7 | 0.1399 | LSB | ff_bcs_hot | 0.0084866 | 0.1399 | met |
| SNDR, a limit that ss_wcs_cold misses | at least 61.75 | 61.701 | dB | ss_wcs_cold | 61.701 | 61.847 | missed |
| DNL at the major carries, transistor level | at least -0.7, at most 0.7 |  | LSB |  |  |  | not measured |
| DNL, largest over all codes, mismatch | at least -0.7, at most 0.7 | 0.14352 | LSB | tt sample 1 | 0.033904 | 0.14352 | met |
| gain error | at least -0.13, at most 0.13 | -0.00098822 | % | ss_wcs_cold | -0.00098822 | 0.00035315 | met (stretch) |
| area of the converter | at most 150000 |  | um2 |  |  |  | not measured (stretch) |
