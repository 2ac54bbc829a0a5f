# Column

### Port timing

Text before the table.

| Parameter | Minimum | Worst in CI | Rows |
|---|---|---|---|
| EVT high time | 1.7 ns | 2.0 ns | a |
| EVT low time | 1.1 ns | 1.3 ns | b |
| EVT falling-to-falling period | 4.5 ns | 5.0 ns | c |
| ADDR valid before EVT falls | 1.3 ns | 1.6 ns | d |
| ADDR hold after EVT falls | 0.9 ns | 1.4 ns | e |
| ADDR setup to EVT rises | 0.5 ns | 0.6 ns | f |

Text after the table.

## Running it
