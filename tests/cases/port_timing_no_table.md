# Column

### Port timing

Text before the table.


Text after the table.

## Running it
