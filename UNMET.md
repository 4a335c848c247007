# Figures not yet met

One row per figure that the spec or an issue asks for and the project does not
yet meet, with its measured value. CI prints this table; `make release` refuses
while it holds a row. A row leaves only when the figure is met, never by a looser
threshold.

| figure | target | measured | where |
|---|---|---|---|
