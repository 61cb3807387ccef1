# Example

<!-- BEGIN RESULTS TABLE, written by make datasheet -->

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Old row | at most 1 | 2 | tt | not met |
