# QCCM12T strike matrix and Qcrit on the extracted cell (Magic R+C)

Same bench as reports/recovery_matrix.md (bulk130 shape, 50 fC), DUT = the PEX netlist.

| pattern | value | tt | ss | ff | expected |
|---|---|---|---|---|---|
| I1 | 1 | recovered | recovered | recovered | recover |
| I1 | 0 | flipped | flipped | recovered | any |
| I2 | 1 | recovered | recovered | recovered | recover |
| I2 | 0 | recovered | recovered | recovered | recover |
| I3 | 1 | recovered | recovered | recovered | recover |
| I3 | 0 | recovered | recovered | recovered | recover |
| I4 | 1 | flipped | flipped | recovered | any |
| I4 | 0 | recovered | recovered | recovered | recover |
| I1+I2 | 1 | stuck | stuck | stuck | upset |
| I1+I2 | 0 | flipped | flipped | flipped | upset |
| I1+I3 | 1 | flipped | flipped | flipped | upset |
| I1+I3 | 0 | flipped | flipped | recovered | any |
| I1+I4 | 1 | flipped | flipped | flipped | upset |
| I1+I4 | 0 | flipped | flipped | flipped | upset |
| I2+I3 | 1 | recovered | recovered | recovered | recover |
| I2+I3 | 0 | recovered | recovered | recovered | recover |
| I2+I4 | 1 | flipped | flipped | recovered | any |
| I2+I4 | 0 | flipped | flipped | flipped | upset |
| I3+I4 | 1 | flipped | flipped | flipped | upset |
| I3+I4 | 0 | stuck | stuck | stuck | upset |

Mismatches against the fixed table: 0

| node | value | Qcrit tt (fC) | ss | ff |
|---|---|---|---|---|
| I1 | 1 | 460.4 | 372.0 | 450.9 |
| I1 | 0 | 42.0 | 29.6 | 56.4 |
| I2 | 1 | > 1000 | > 1000 | > 1000 |
| I2 | 0 | > 1000 | > 1000 | > 1000 |
| I3 | 1 | > 1000 | > 1000 | > 1000 |
| I3 | 0 | > 1000 | > 1000 | > 1000 |
| I4 | 1 | 40.3 | 28.3 | 54.2 |
| I4 | 0 | 710.9 | 700.3 | 673.3 |
