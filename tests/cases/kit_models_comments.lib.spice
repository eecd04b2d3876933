* =============================================================================
* kit_models_comments.lib.spice  comments inside continued cards
* =============================================================================

.lib tt
.param first = 1 ; a comment that ends at its own line
+ second = 2
.param third = 3
* a comment line between two parts of one card
+ fourth = 4
.param fifth = 5 $ a comment after a blank
+ sixth = 6
.param seventh = 7//a comment right after the value
+ eighth = 8
.param ninth = 9

+ tenth = 10
.param eleventh = 11
+ twelfth = 12 ; a comment on the middle line
+ thirteenth = 13
.param fourteenth = 14
+ ; a continuation line that holds only a comment
+ fifteenth = {fourteenth+1}	$ a comment after a tab
.endl tt

.lib brace
.param opened = {16 ; 17}
+ closed = 18
.endl brace
