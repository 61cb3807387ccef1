# Example

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Old row | at most 1 | 2 | tt | not met |
