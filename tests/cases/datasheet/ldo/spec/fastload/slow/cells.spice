* ldo_ea, extracted by Magic
