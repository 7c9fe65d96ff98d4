# Unmet figures

The one list of figures the project has not yet met. CI prints it on every run; nothing else
is skipped, and no release is cut while a row stands here.

| figure | cell or step | where it stands | issue |
|---|---|---|---|
