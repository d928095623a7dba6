#!/bin/sh
# Run from the checkout root to rewrite the paper_*.tsv cases from the Table 2 fixture.
set -eu

fixture=tests/fixtures/ghamari_table2.tsv
cases=tests/cases
made="Made by $cases/paper_cases.sh from $fixture"
tab=$(printf '\t')

body() {
    tail -n +2 "$fixture"
}

# RATES
{ echo "# $made, 8/2 rate set to 1000."
  body | sed "s/^\(8\/2$tab.*$tab\)10000\$/\11000/"; } > $cases/paper_rate_fixed.tsv
{ echo "# $made, 8/2 rate set to 1000 and 16/1 rate to 700."
  body | sed -e "s/^\(8\/2$tab.*$tab\)10000\$/\11000/" -e "s/^\(16\/1$tab.*$tab\)588\$/\1700/"; } \
    > $cases/paper_rate_wrong.tsv

# GARBLED
{ echo "# $made, header only."
  body | head -n 2; } > $cases/paper_empty.tsv
{ echo "# $made, 4/3 row without its rate."
  body | sed "s/^\(4\/3$tab.*\)${tab}1428\$/\1/"; } > $cases/paper_garbled.tsv
{ echo "# $made, 16/1 gain written as a word."
  body | sed "s/^\(16\/1$tab.*$tab\)12\($tab[0-9]*\)\$/\1twelve\2/"; } > $cases/paper_not_number.tsv
{ echo "# $made, 2/4 row without adder cycles."
  body | sed "s/^\(2\/4${tab}6$tab\)2$tab/\10$tab/"; } > $cases/paper_zero_adder.tsv
{ echo "# $made, rate column renamed."
  body | sed "s/Max\. data Rate kpbs/Max. speed kpbs/"; } > $cases/paper_no_rate.tsv
