This is not a Magic layout.
<< rect >>
rect one two three four
<< end
