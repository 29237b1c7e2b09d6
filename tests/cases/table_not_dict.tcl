# table_not_dict: a list with an odd number of words
list name table_not_dict kind
