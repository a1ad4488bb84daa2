* dobtoa demo cells
* preamp, extracted by Magic
