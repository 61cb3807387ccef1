# Example

<!-- END RESULTS TABLE -->

| Row | Limit | Worst | Where | Status |

<!-- BEGIN RESULTS TABLE, written by make datasheet -->
