# Figures not yet met

One row a figure of the spec or the issue that the library does not meet yet, with what is
short. No release is cut while this table holds a row.

| figure | where | target | measured | what is short |
|---|---|---|---|---|
