# UNMET: acceptance figures not yet met

| figure | bound | measured | why | test |
|---|---|---|---|---|
