"""Layout generation for the ughvsync thick-oxide cell library."""
